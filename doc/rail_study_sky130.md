# Rail pair on SKY130 at schematic level

The rail pair holds the local lines of an SRAM periphery 150 mV inside the supplies in standby, ties them to the supplies in active and lets them drift in sleep. A header `pfet_01v8_hvt` (Q1) feeds VDDL from VDD and a footer `nfet_01v8` (Q2) ties VSSL to VSS. In standby each is driven by its own error amplifier against a tap of one resistor ladder, with a MIM Miller capacitor from the line to the pass gate. Outside standby strong pulls hold the pass gates, and the ladder, bias, amplifiers and bleeder are cut off.

| SLEEP | STBY | Mode | Q1 gate | Q2 gate | Ladder, bias, amplifiers, bleeder |
|---|---|---|---|---|---|
| 0 | 0 | active | pulled to VSS | pulled to VDD | off |
| 0 | 1 | standby | header amplifier | footer amplifier | on |
| 1 | x | sleep | pulled to VDD | pulled to VSS | off |

Every size comes from the hand model in `pherail/rail/model.py`, which reads the device table `pherail/rail/data/sky130.toml`, and every MOS device carries source and drain junctions of 0.29 um beyond its gate. The model's tables are in `doc/rail_model_sky130.md` (`make model-doc`), and `make rail KIT=sky130` writes the netlist from the same sizes.

## Circuit

| Part | Choice | Reason |
|---|---|---|
| Q1 | `pfet_01v8_hvt`, 8 fingers of 7.5 um, L 0.15 um | recovery aim of 2.5 ns at ss, finger width where the ff model is smooth |
| Q2 | `nfet_01v8`, 8 fingers of 2 um, L 0.15 um | the same aim |
| Miller capacitors | `cap_mim_m3_1`, 31.5 um square (2 pF), top plate on the gate | splits the poles, with the gate node dominant |
| Header amplifier | NMOS pair (8/4) folded through PMOS cascodes (16/1) into an NMOS mirror (4/8) | the pair's inputs sit at VDD - 0.15 V (IR-6) |
| Footer amplifier | PMOS pair (16/4) on NMOS diodes, current-mirror output (4/8) | the pair's inputs sit at 0.15 V |
| Ladder | `res_xhigh_po_1p41`, 2.4 MOhm at code 3, 10 mV a code at 1.8 V | tap mismatch |
| Bias | `res_xhigh_po_0p35` of 1589 um into an `nfet_01v8` diode, mirrored in unit devices | no start-up loop |
| Bleeder | `nfet_01v8` 16/4 from VDDL to VSSL, on a diode whose source is on VSSL | a load for both loops at cold corners |

Widths and lengths are in um. The input devices run at 11.8 nA each at tt and 27 C, the reference at ten times that, and the bleeder at 0.4 uA.

The modes and the trim add these parts, all at L 0.15 um:

| Part | Devices (W in um) | Function |
|---|---|---|
| Mode logic | inverters, a NAND and a NOR of `pfet_01v8_hvt` 2 and `nfet_01v8` 1, drivers of 4 and 2 | SB and SBN (standby), ACT and ACTN (active) from STBY and SLEEP |
| Transmission gates | `nfet_01v8` 1 and `pfet_01v8_hvt` 2 | join each amplifier output to its pass gate in standby |
| Active pulls | `nfet_01v8` 8 on Q1's gate, `pfet_01v8_hvt` 32 on Q2's | recovery |
| Sleep pulls | `pfet_01v8_hvt` 1 on Q1's gate, `nfet_01v8` 1 on Q2's | sleep |
| Ladder switch and tie | `nfet_01v8` 4 from the ladder's foot to VSS, `pfet_01v8_hvt` 1 from it to VDD | ladder on in standby, held at VDD outside it |
| Bias disables | `pfet_01v8_hvt` 2 in series with the reference resistor, 1 um pulls on the reference diode, the PMOS bias, the cascode bias and the bleeder diode | no bias current outside standby |
| Trim | segments of 1.228, 2.456 and 4.912 units at each end, shorted by `pfet_01v8_hvt` 4 at the VDD end and `nfet_01v8` 4 at the VSS end while their bit is 0 | 10 mV a code, code 3 at the offset asked for |

We made these choices that the plan did not foresee:

- The header's cascodes take their gate from a PMOS diode run at 64 times their current density. In the model this leaves the folded current sources at least 80 mV above their saturation voltage (ss, 85 C) and the cascodes 76 mV on the output side (ff, 85 C). A first try with a 0.42 um diode left the sources at 3 Ut, because narrow PMOS devices have a lower threshold than the table's 4 um ones, and their current fell 27%.
- Every matched device is one wide device with m = 1. The kit's mismatch model draws a device with m > 1 once, so a `pfet_01v8` of 4 fingers of 4/4 simulated a pair sigma of 2.4 mV against 1.0 mV for one 16/4 device (40 pairs, tt_mm).
- The ladder is 1.41 um wide. At 0.35 um its top segment alone gave a tap sigma of 2.3 mV (12 samples), about as much as both amplifiers; at 1.41 um it gives 0.57 mV (24 samples).
- The bleeder's diode has its source on VSSL, so that the mirror holds as VSSL rises. Its own 0.1 uA flows from VDD into VSSL and loads the footer as well.
- A trim unit is 1.228 ladder units, not 1. Shorting a segment shortens the whole ladder, so unit segments give steps that shrink with the code. The model chooses the unit, with the switches' on-resistance, for the least worst step error, 1.8 mV at tt and 27 C.
- The open ladder is tied to VDD at its foot. With only the off switch below it, ngspice solved the sleep operating point with the ladder taps at kV (3178 V on REFN at tt and -40 C), and the amplifiers then started from that state.
- The PMOS bias diode has 6 unit devices, not 2. Its node carries about 540 um2 of PMOS gate, and out of sleep a 2-unit sink took about 60 us to bring it down at tt and -40 C, so `sleep_exit_standby` read 182.6 us at ss and -40 C against 180 us. With 6 units it reads 115.9 us, for 47 nA more in standby.
- The footer's active pull is 32 um, as the model's pull-drive table asks for 30.1 um at ss and 85 C to meet its 1 ns aim.
- The ladder's lengths come from the sheet and head resistance of the 1.41 um `res_xhigh_po` itself (2083 Ohm a square at tt), which the device table now holds. Taken from the 0.35 um device (2582 Ohm a square), as at first, they gave a ladder of about 1.9 MOhm that carried 0.93 uA instead of 0.75 uA at tt and 27 C. The taps, which depend on ratios only, did not move.

The trials behind the cascode diode, the m = 4 pair and the ladder widths were ngspice runs on 2026-12-20 in a scratch folder outside the repository, on the combined models' tt and tt_mm sections. Their decks were not kept, so those figures can't be rerun from the project as it stands. The 182.6 us figure comes from `signoff sim signoff/rail_sky130.toml sleep_exit --schematic --samples 0` on the working tree before the bias change, which was not kept either.

Every bench starts its operating points from gmin stepping (`.option noopiter`). A direct Newton start can swing the ladder nodes far enough to overflow the power in the body expression of the kit's `res_xhigh_po` model, and ngspice then reports an error that voids the run. It did so in one of 120 mismatch runs of the standby bench (ff, sample 28), and the same sample solved at all three temperatures once started from gmin stepping.

## Device data

The device table is written by `python3 -m pherail.rail.kitdata sky130` (about 5 minutes) on the kit's `libs.tech/combined` models, which `signoff` simulates. The ss and ff sections carry the high and low resistor and capacitor corners, as in `signoff`.

On-resistance times width of `pfet_01v8_hvt` at L 0.15 um, 50 mV, in kOhm um:

| Corner | W 3 | W 4 | W 5 | W 6 | W 7 | W 7.5 | W 8 |
|---|---|---|---|---|---|---|---|
| tt, 27 C | 4.08 | 4.03 | 4.00 | 3.96 | 3.93 | 3.93 | 3.94 |
| ss, -40 C | 4.41 | 4.31 | 4.25 | 4.24 | 4.21 | 4.21 | 4.21 |
| ff, -40 C | 4.17 | 6.12 | 9.23 | 4.82 | 4.01 | 4.01 | 4.01 |
| ff, 85 C | 4.00 | 5.38 | 7.69 | 4.29 | 3.81 | 3.81 | 3.81 |

Q1's fingers are 7.5 um wide, where the three corners are smooth. Note that 5 um is a bin edge of this model: 4.999 um gives 9.00 kOhm um at ff and 27 C against 8.24 at 5 um.

Two model facts shaped the design and its checks:

- `res_xhigh_po` has no temperature coefficient in ngspice, because its value depends on its own voltage and ngspice then drops tc1. The model file gives tc1 = -2.47e-3 and tc2 = 2.7e-6 per K, which would take the resistance down about 14% from 25 to 85 C. The bias current therefore varies with Vgs alone in simulation.
- The pair sigma of `pfet_01v8` grows as the device narrows (Avt 10.3 mV um at 2/8 against 8.0 pooled), so the model's pooled Avt reads narrow PMOS pairs low.

## Hand model against simulation

| Figure | Point | Hand model | Simulation | Difference | Agreement asked |
|---|---|---|---|---|---|
| phase margin, header loop | iload 0.1 uA, tt, 27 C | 70.2 deg | 69.8 deg | 0.4 deg | within 10 deg |
| phase margin, footer loop | iload 0.1 uA, tt, 27 C | 74.5 deg | 73.4 deg | 1.1 deg | within 10 deg |
| offset sigma of VDDL, all pairs and the ladder | 40 samples, tt, 27 C | 1.96 mV | 1.79 mV | +9% | within 30% |
| offset sigma of VSSL, all pairs and the ladder | 40 samples, tt, 27 C | 2.45 mV | 2.44 mV | 0% | within 30% |
| Q1's gate voltage at 100 uA | ss, -40 C | 0.654 V | 0.654 V | 0.1 mV | within 50 mV |
| standby drop of VDDL, no mismatch | tt, 27 C | 146.9 mV | 147.2 mV | 0.3 mV | within 5 mV |
| standby rise of VSSL, no mismatch | tt, 27 C | 147.8 mV | 148.2 mV | 0.3 mV | within 5 mV |
| recovery of VDDL, pull and R C | tt, 27 C | 3.52 ns | 3.78 ns | -7% | within 30% |
| recovery of VDDL, pull and C dV / I | tt, 27 C | 2.97 ns | 3.78 ns | -21% | within 30% |
| recovery of VSSL, pull and R C | tt, 27 C | 3.09 ns | 3.18 ns | -3% | within 30% |
| recovery of VSSL, pull and C dV / I | tt, 27 C | 2.71 ns | 3.18 ns | -15% | within 30% |
| controller current in standby | tt, 27 C | 1.57 uA | 1.71 uA | -8% | within 30% |

The simulated figures come from `signoff run signoff/rail_sky130.toml` on 2026-12-21, on the schematic of the working tree that was committed as 2ddafd2: the loop bench at tt, iload 100n and 27 C, and at ss, iload 100u and -40 C (`header_gate_v`), the standby bench at tt, plain and with 40 samples, the recovery bench and the controller bench at tt and 27 C. The sigma is the spread of the row's mean +/- 3 sigma over six. The model's figures are from `doc/rail_model_sky130.md` and from `build/sky130/rail_pair.model.json`, which `make rail` writes and which the recovery and controller benches print beside their own (`model_vddl_rc_ns` and so on).

The model's recovery is the active pull's time plus the line's time from the end of the pull. Its line charges the domain's 20 pF and the Miller capacitor together, from the standby offset plus the Miller capacitor's share of the gate swing, which the pull couples onto the line. At tt and 27 C that kick takes VDDL about 40 mV further down before Q1 conducts (1.614 V when Q1's gate reaches 50 mV, in a transient of the recovery deck run outside signoff on 2026-12-20, on an earlier netlist with the same pass devices and Miller capacitors, from a scratch deck that was not kept). The model still reads low because it neglects the mode logic's delay (about 0.2 ns to ACT), the domain's own gate capacitance on the line and Q1's rising on-resistance above 50 mV. C dV / I takes the current at 150 mV across Q1, which the line holds only at the start, so it reads lower still. The model's controller current reads 8% low, which an operating point of the controller deck at tt and 27 C showed device by device (run outside signoff on 2026-12-21 from a scratch deck that was not kept). The ladder carries 0.750 uA, as in the model. The bleeder carries 0.53 uA against the model's 0.42 uA, because its drain sits at VDDL, far above its diode's, and the mirror gives 4.8 times the diode current rather than 4. The reference and the bias branches are each within 11% of the model and add up to 0.29 uA.

Domain leakage at tt and 85 C in standby is 262.547 nA in the leakage bench and 262.546 nA as the sum of the domain's device currents (`python3 -m pherail.rail.leakage_sum` on the same run's folder, which forces VDDL and VSSL to the bench's standby voltages in a second ngspice run and adds the source and bulk currents of the 302 devices on main VDD and VDDL), a ratio of 1.0000 against the 10% asked. The agreement is expected by construction, because the second run holds the same voltages, so it checks the bench's bookkeeping of the two pins (DR-5) and not the device models. Of the 262.5 nA, 0.30 nA comes from main VDD.

Away from these points the model neglects the domain's own current in its loop. That keeps it cautious at 85 C, where the domain draws tenths of a uA to a few uA and the simulated margin is higher (86 against 70 deg at ff and 85 C). At ff and -40 C it reads 3.0 deg high at the bleeder alone (64.7 against 61.7 deg), which is why it sizes the input current for 62 deg rather than for the 55 deg aim.

## Worst figure of every row on the schematic

From `signoff run signoff/rail_sky130.toml` on 2026-12-21, on the schematic in cells with one instance a finger (section "Hierarchy and one instance a finger", which gives the flat schematic's figures where they moved). All corners are tt, ss and ff with the resistor and capacitor corners of the limits file, at -40, 27 and 85 C where the row asks for them.

| Row | Worst | Where | Limit | Margin |
|---|---|---|---|---|
| standby_vddl_nominal | 146.9 mV | tt, 85 C | 120 to 180 mV | 26.9 mV |
| standby_vssl_nominal | 147.0 mV | ff, 85 C | 120 to 180 mV | 27.0 mV |
| standby_vddl_drop_cold | 142.8 mV | tt, mean - 3 sigma | 120 to 180 mV | 22.8 mV |
| standby_vddl_drop_room | 141.9 mV | tt, mean - 3 sigma | 120 to 180 mV | 21.9 mV |
| standby_vddl_drop_hot | 141.1 mV | tt, mean - 3 sigma | 120 to 180 mV | 21.1 mV |
| standby_vssl_rise_cold | 142.2 mV | ff, mean - 3 sigma | 120 to 180 mV | 22.2 mV |
| standby_vssl_rise_room | 141.6 mV | ff, mean - 3 sigma | 120 to 180 mV | 21.6 mV |
| standby_vssl_rise_hot | 141.2 mV | ff, mean - 3 sigma | 120 to 180 mV | 21.2 mV |
| pm_header | 62.8 deg | ff, 0.1 uA, -40 C | at least 45 deg | 17.8 deg |
| pm_footer | 69.5 deg | ff, 0.1 uA, 85 C | at least 45 deg | 24.5 deg |
| recovery_vddl | 4.47 ns | ss, 85 C | at most 10 ns | 5.53 ns |
| recovery_vssl | 4.23 ns | ss, 85 C | at most 10 ns | 5.77 ns |
| standby_leakage_ratio | 19.2 | ff, 85 C | at least 5 | 14.2 |
| controller_standby | 2.03 uA | ff, 85 C | at most 5 uA | 2.97 uA |
| controller_sleep | 1.15 nA | ff, 85 C | at most 20 nA | 18.85 nA |
| pm_header_bleeder (own) | 60.1 deg | ff, no iload, -40 C | at least 45 deg | 15.1 deg |
| pm_footer_bleeder (own) | 68.3 deg | ff, no iload, 85 C | at least 45 deg | 23.3 deg |
| trim_codes (own) | -2.34 mV | ff, -40 C | -5 to 5 mV | 2.66 mV |
| sleep_exit_active (own) | 6.40 ns | ss, 85 C | at most 10 ns | 3.60 ns |
| sleep_exit_standby (own) | 112.0 us | ss, -40 C | at most 180 us | 68.0 us |
| gate_off_current (own) | 0.0075 | ff, 85 C | at most 0.1 | 0.093 |
| psrr_1mhz (stretch) | 3.78 dB | ff, 85 C | at least 20 dB | missed by 16.22 dB |
| sleep_leakage_ratio (stretch) | 3492 | ss, 85 C | at least 100 | 3392 |
| area (stretch) | not measured | | at most 15000 um2 | no layout |

Over all samples and corners the lines stay within 141.1 to 154.4 mV (VDDL) and 141.2 to 157.6 mV (VSSL) at mean +/- 3 sigma, inside the design window of 135 to 165 mV. Every phase margin is at least 55 deg, the design aim. The hand model's worst figures for the same rows are 4.02 ns of recovery (VDDL, ss, 85 C), 1.90 uA in standby and 2.31 nA in sleep (ff, 85 C).

On the flat schematic, in sleep the lines settled at 1.28 to 1.42 V (VDDL) and 0.11 to 0.12 V (VSSL) at 85 C, where the domain's leakage meets that of Q1 and Q2.

The PSRR row is a stretch row. It is missed at three points and studied in the next section, which keeps the design as it is.

## Hierarchy and one instance a finger

The schematic is written as the hierarchy of the layout to come (README, section "The rail pair"), and every device as one instance a finger (design review OR-1). The NMOS mirror of the header and the three mirrors of the footer became two fingers of 2 um a side, the footer's active pull four fingers of 8 um, and every other device fingers of the width that the hand model already used for it (the bias units of 4 um, the cascodes, input pairs and bleeder in fingers of 4 um). The hand model's figures did not move, because its device curves are per um and per square. The simulated ones did, because the kit's models bin by finger width, so a finger of 4 um is not a quarter of a device of 16 um.

Each row below is the one point where the row moved most, flat schematic (45ea4df) against hierarchy, both from `signoff run signoff/rail_sky130.toml` on 2026-12-21. The tolerance is 1%, or 0.5 mV for the standby rows' plain runs, 0.5 deg for phase margin and 0.1 mV for `trim_codes`.

| Row | Where | Flat | Hierarchy | Moved | Tolerance |
|---|---|---|---|---|---|
| standby_vddl_nominal | tt, 85 C | 146.41 mV | 146.94 mV | 0.53 mV | 0.5 mV |
| standby_vssl_nominal | ss | 149.34 mV | 149.20 mV | 0.14 mV | 0.5 mV |
| pm_header | ss, 0.1 uA, -40 C | 69.79 deg | 67.48 deg | 2.31 deg | 0.5 deg |
| pm_footer | ff, 0.1 uA, 85 C | 69.07 deg | 69.47 deg | 0.40 deg | 0.5 deg |
| pm_header_bleeder (own) | ss, -40 C | 67.10 deg | 64.12 deg | 2.99 deg | 0.5 deg |
| pm_footer_bleeder (own) | ss, -40 C | 75.01 deg | 74.58 deg | 0.43 deg | 0.5 deg |
| recovery_vddl | ss, -40 C | 3.992 ns | 4.001 ns | 0.009 ns | 0.040 ns |
| recovery_vssl | ff, -40 C | 2.380 ns | 2.375 ns | 0.005 ns | 0.024 ns |
| controller_standby | ss, -40 C | 1.450 uA | 1.395 uA | 0.055 uA | 0.015 uA |
| controller_sleep | ss, -40 C | 0.081 nA | 0.155 nA | 0.074 nA | 0.001 nA |
| standby_leakage_ratio | tt, 85 C | 33.10 | 33.56 | 0.45 | 0.33 |
| sleep_leakage_ratio | tt, 85 C | 24070 | 25025 | 954 | 241 |
| trim_codes (own) | ff, 85 C | -2.370 mV | -2.342 mV | 0.028 mV | 0.1 mV |
| sleep_exit_active (own) | ss, -40 C | 4.535 ns | 4.708 ns | 0.173 ns | 0.045 ns |
| sleep_exit_standby (own) | ss, 85 C | 95.16 us | 87.61 us | 7.56 us | 0.95 us |
| gate_off_current (own) | ff, 85 C, Q2's gate | 0.00613 | 0.00749 | 0.00136 | 0.00006 |
| psrr_1mhz (stretch) | ss, -40 C | 22.37 dB | 23.45 dB | 1.09 dB | 0.22 dB |

Eleven rows moved by more than their tolerance, and every move was traced to the split that makes it. Each group of devices was left flat in turn with all others split, for one run each at the point of the largest move (scratch decks, not kept):

- The bleeder, now four fingers of its diode's 4 um by 4 um, carries 4.46 times its diode's current at ss and -40 C, against 5.24 times as one device of 16 um (399 against 456 nA, from an operating point of the controller deck). With the bleeder left flat, `pm_header_bleeder` at ss and -40 C is 66.6 deg (flat 67.1), `controller_standby` 1.465 uA (flat 1.450), `sleep_exit_active` 4.536 ns (flat 4.535) and `psrr_1mhz` 22.13 dB (flat 22.37). The lower current gives Q1 less gm at the bleeder alone, so the header loop loses margin, the line leaves sleep more slowly and rejects more ripple. The hand model takes the bleeder's current with its drain at VDDL, which is 4.44 times its diode's at tt and 27 C, so the split brings the simulation to the model.
- `standby_vddl_nominal` at tt and 85 C moves 0.31 mV with the header's mirror in 2 um fingers and 0.23 mV with the bias units. The header OTA's systematic offset follows its mirror's width bin.
- `sleep_exit_standby` at ss and 85 C is 99.1 us with the header cascodes left as one 16 um device each, and 87.6 us with them in four fingers of 4 um. The exit is the OTA's slew of Q1's gate from VDD, and the cascode is in its path. The row keeps 92 us of margin to its 180 us.
- `controller_sleep` moves by 0.07 nA at every temperature up to 27 C and by 0.11 nA at ff and 85 C (1.04 to 1.15 nA against at most 20 nA). No group holds more than a third of it: the units 0.024 nA, the footer's input pair 0.024 nA, the header's cascodes 0.012 nA and the rest less, all at ss and -40 C, where the sleep current is a sum of pA.
- `gate_off_current` at Q2's gate: the footer's active pull as four fingers of 8 um leaks 0.119 nA against 0.104 nA as one of 32 um, and the footer OTA's output branch drives 15.9 nA against 17.0 nA, with its units and mirrors split. The ratio of 0.0075 keeps a factor of 13 to its bound of 0.1.
- The leakage ratios move by 1.4% and 4.0%, with the units and mirrors.

The mismatch rows change their draw with any change of instances, so they are compared by sigma. At tt and 27 C over 40 samples the sigma of VDDL's drop is 1.890 mV (flat 1.791 mV) and of VSSL's rise 2.375 mV (flat 2.439 mV), against the hand model's 1.939 and 2.433 mV, within 3% of the model. Each mismatch row's lowest value (mean - 3 sigma) rose by 0.5 to 1.1 mV and its highest by 0.4 to 1.4 mV, so every row stays between 141.1 and 157.6 mV, inside the design window of 135 to 165 mV.

`benches/sky130/gate_leakage.sp` reads each device by its path in the rail pair's cells and sums the fingers. Its reference branch reads 145.53 nA against 145.70 nA flat (0.1%), where no split changes the branch's current. The other branches moved with their splits, as above.

## OTA and bias cells

The header OTA, the footer OTA and the bias are drawn by `pherail rail --parts` from the same description that writes their subcircuits (README, section "Layout of the cells"), each in a ptap ring. They pass drc, lvs and pex (`parasitics = "rc"`) in `signoff run signoff/rail_sky130.toml` (2026-12-21, commit ba4af2f).

| Cell | Area, ring included | Budget |
|---|---|---|
| rail_header_ota | 1,795 um2 | 2,000 um2 |
| rail_footer_ota | 1,991 um2 | 2,400 um2 |
| rail_bias | 1,782 um2 | 2,000 um2 |

Each cell has rows of its own, on benches that hold it alone (README, section "The rail pair"), with bounds from the hand model (`doc/rail_model_sky130.md`, section "Bounds of the cells' own rows"). The schematic column is from the same configuration with the cells not yet drawn (commit 20b50b9), and the extracted column from the run above. Both are worst figures over tt, ss and ff at -40, 27 and 85 C, except the mismatch rows, which are mean +/- 3 sigma of 40 samples at tt.

| Row | Schematic | Extracted | Where | Bound |
|---|---|---|---|---|
| ota_header_gm | 502.62 nS | 502.61 nS | ff, -40 C | 54.5 to 609.1 nS |
| ota_footer_gm | 202.22 nS | 202.22 nS | ss, 27 C | 35 to 533.3 nS |
| ota_header_swing | 0.0190 V | 0.0190 V | ff, 85 C | at most 0.653 V |
| ota_footer_swing | 1.769 V | 1.769 V | ff, 85 C | at least 0.853 V |
| ota_header_offset | 2.509 mV | 2.509 mV | ff, 85 C | -24.1 to 24.1 mV |
| ota_footer_offset | -2.218 mV | -2.218 mV | tt, 85 C | -22.7 to 22.7 mV |
| ota_offset_mismatch_header_cold | 6.31 mV | 6.43 mV | tt, mean + 3 sigma | -28.4 to 28.4 mV |
| ota_offset_mismatch_header_room | 6.64 mV | 6.79 mV | tt, mean + 3 sigma | -28.4 to 28.4 mV |
| ota_offset_mismatch_header_hot | 7.02 mV | 7.25 mV | tt, mean + 3 sigma | -28.4 to 28.4 mV |
| ota_offset_mismatch_footer_cold | -8.59 mV | -7.82 mV | tt, mean - 3 sigma | -28.4 to 28.4 mV |
| ota_offset_mismatch_footer_room | -8.81 mV | -8.04 mV | tt, mean - 3 sigma | -28.4 to 28.4 mV |
| ota_offset_mismatch_footer_hot | -8.50 mV | -7.71 mV | tt, mean - 3 sigma | -28.4 to 28.4 mV |
| bias_currents | 15.676 nA | 15.677 nA | ff, 85 C | at most 58.8 nA |

The benches are DC operating points, where the wiring's capacitance does not count and its resistance carries nanoamperes, so every plain figure agrees to four digits. The extracted netlist renames and reorders the devices, so the mismatch rows draw other samples. Their figures moved by 2 to 9%. At 27 C the header's offset sigma is 1.60 mV extracted against 1.38 mV on the schematic, and the footer's 2.11 mV against 2.15 mV, while sigma from 40 samples has a standard error of about 11%. The hand model's sigma for the amplifiers alone, without the ladder, is 1.87 mV (header) and 2.38 mV (footer).

The mismatch deck finds each offset with one operating point, in which a servo moves SNS until the held output takes no current. Its first version swept SNS over 121 points at each temperature and read the zero crossing, and on the extracted cells that took 92 s a sample (3,700 s for the row's 40 runs in the CI run at commit ba4af2f, from the run folders' times). On the same 40 samples at tt, extracted, the servo's figures equal the sweep's within 0.011 mV for every row (`signoff sim signoff/rail_sky130.toml ota_mismatch --corner tt --samples 40`, 40 s on eight cores and 269 CPU seconds, signoff's own work included). The single-OTA decks keep their sweeps, because the same servo there failed to find an operating point after the gm sweep at -40 C. Their runs took 88 s (header) and 30 s (footer) for three corners on the extracted cells, and the bias deck 1 s.

Hand comparisons at tt and 27 C, from `tests/test_ota_benches.py` on the schematic:

| Figure | Bench | Hand | Difference | Tolerance |
|---|---|---|---|---|
| header gm against I_D / (n Vt) of its input device at the bench's bias | 359.6 nS | 12.70 nA / 36.04 mV = 352.4 nS | +2.0% | 20% |
| footer gm, the same | 232.7 nS | 12.42 nA / 54.23 mV = 229.0 nS | +1.6% | 20% |
| reference current | 117.66 nA | 117.65 nA | 0.0% | 10% |
| header tail | 25.41 nA | 23.53 nA | +8.0% | 10% |
| header source | 24.63 nA | 23.53 nA | +4.7% | 10% |
| footer tail | 24.81 nA | 23.53 nA | +5.4% | 10% |
| bleeder source | 112.0 nA | 105.9 nA | +5.8% | 10% |

Against the hand model's own gm (296.8 and 217.5 nS) the bench reads 21% and 7% higher. For the header, 8% of that is the tail's current and the rest the slope factor, 1.39 in the kit's model at this bias against 1.53 in our device table.

The planted fault `header_tail_triple` (a tail three times as wide) was caught by `ota_header_gm` on the redrawn, extracted cell: the tail asks for more than the folded sources give, the cascodes starve and the gm falls to 0 nS at tt. The half-width tail of `tests/test_ota_benches.py` brings the gm to 0.459 of its clean figure on the schematic (165.0 against 359.6 nS), inside 0.5 +/- 25%.

## Supply rejection at 1 MHz

At 1 MHz the loop has no gain left, and VDD ripple reaches VDDL by two paths in the same sense:

- The Miller capacitor holds Q1's gate to VDDL, so the ripple that VDDL does not follow appears across Q1's gate and source, and Q1's gm drives it into the line.
- The domain's off PMOS on VDDL (75 of them, W 2 um, L 0.35 um, in `benches/sky130/domain.sp`) have gate and body on VDD through the stage before. VDD ripple moves gate and body together against a source on VDDL and changes their leakage out of the line by (gm + gmbs) times the ripple.

Both grow with the standby current, which is why ff and 85 C is the worst point. There the domain draws 2.52 uA from VDDL in the psrr bench, and Q1 carries 3.17 uA in the model.

### Hand model

`Model.rejection_parts` and `Model.rejection_db` in `pherail/rail/model.py` solve the gate node and the line node at 1 MHz. The gate node holds the Miller capacitor to the line, Q1's gate capacitance to VDD, the gate's junctions and the OTA, which sees the line against the ladder tap. The line node holds Q1's gm and gds, the domain's conductances, the bleeder and the line capacitance. Q1's gm and gds come from the device table's pass curves at the line current, which is the bleeder's current plus the domain's. The bleeder's current is taken with its drain at VDDL, 1.1 V above its diode's (0.471 uA against 0.424 uA at tt and 27 C). The sizing keeps the diode's ratio, which reads the phase margin cautiously, but here the lower current would read the rejection high. The domain's current and conductances come from a new section of the device table, `[standby]`, which `python3 -m pherail.rail.kitdata sky130` measures on a single `pfet_01v8_lvt` of W 2 um, L 0.35 um with its source a swept drop below VDD and gate and body on VDD (`benches/sky130/kit_standby.sp`). The model's tables are in `doc/rail_model_sky130.md`, section "Supply rejection at 1 MHz in standby".

The domain's transconductance is of the order of I_leak / Ut, about 0.7 of it. At ff and 85 C gm / I is 18.9 /V and gmbs / I is 4.1 /V, against 1 / Ut of 32.4 /V, so the 75 devices at 2.59 uA give 59.5 uS rather than 84 uS. At tt and 85 C the ratio is 0.78.

| Corner | Bench (dB) | Model (dB) | Difference (dB) | Q1 path alone (dB) | Domain path alone (dB) |
|---|---|---|---|---|---|
| tt, -40 C | 21.31 | 22.11 | 0.80 | 22.11 | 41.07 |
| tt, 27 C | 21.34 | 21.97 | 0.63 | 22.16 | 40.18 |
| tt, 85 C | 15.41 | 15.59 | 0.18 | 18.82 | 23.81 |
| ss, -40 C | 22.37 | 23.43 | 1.06 | 23.43 | 43.68 |
| ss, 27 C | 22.52 | 23.40 | 0.88 | 23.42 | 44.30 |
| ss, 85 C | 21.54 | 22.28 | 0.74 | 22.88 | 39.16 |
| ff, -40 C | 20.07 | 20.61 | 0.54 | 20.62 | 38.18 |
| ff, 27 C | 17.29 | 17.46 | 0.17 | 19.50 | 27.57 |
| ff, 85 C | 3.72 | 3.56 | -0.16 | 8.19 | 6.66 |

The bench figures are `psrr_1mhz` of `signoff run signoff/rail_sky130.toml` on the schematic of 4267743 (2026-12-21), whose every row equals the table above. The model reads up to 1.1 dB high at cold corners, where Q1 carries little more than the bleeder, and the model's bleeder current is still about 11% below the 0.53 uA of the controller deck's operating point (section "Hand model against simulation"). `tests/test_model.py` holds the model within 2 dB of the bench at ff and 85 C and at tt and 27 C, and checks that with either path left out the model misses the bench by more than 2 dB at one of the two points (8.19 and 6.66 dB against 3.72 dB at ff and 85 C).

The psrr bench now also reads the domain's own share through a zero-volt source in its VDDL connection, less the current of its 20 pF. At ff and 85 C it gives 43.3 uA per volt of VDD ripple and a standby current of 2.519 uA, against 44.0 uA/V and 2.588 uA in the model (`signoff sim signoff/rail_sky130.toml psrr --schematic --corner ff --at temp=85`, 2026-12-21). Q1's gm there is 47.5 uS in the model.

### What 20 dB needs

The model gives the line capacitance that reaches 20 dB at each corner. At ff and 85 C that is 178 pF with the design's gate, or 105 pF with Q1's gate held at VDD, which leaves the domain's path and Q1's gds. The other corners need at most 34 pF (tt and 85 C) and 27 pF (ff and 27 C), and the 20 pF line is enough at the rest. Holding the gate at VDD with the 20 pF line reaches only 7.1 dB at ff and 85 C.

Every route that adds line capacitance pays in four places:

- Recovery is about 1.43 Ron C, so Q1 must widen with the line to hold it, 8 times for 200 pF.
- The line is the loop's second pole, gm(Q1) / C_line, and at the lightest load Q1 carries the bleeder alone. The crossover gm(OTA) / Cc must fall with the pole, so either the OTA's current falls or Cc grows. A gate-to-VDD capacitor also lowers the pole, because it loads the gate node that the Miller capacitor splits from the line.
- The gate's slew out of sleep is Cc times its swing over the OTA's current. It grows by the same factor as the crossover falls, whichever of the two is changed, and `sleep_exit_standby` allows 180 us.
- MIM over MOS decap takes about 8.3 pF per 1,072 um2 tile, so 160 pF is about 20,500 um2 of footprint against the 15,000 um2 area row. The controller current falls slightly, with the OTA and reference currents.

Two routes are closed by the design itself:

- More loop gain at 1 MHz would copy the ladder tap's ripple onto VDDL, and the tap follows VDD by design (0.917 of its ripple), so it would give about 0.8 dB.
- Cancelling the domain's term would need a path sized for the client's load, which is a bench part. Sized for ff and 85 C (44 uA/V in the model), it would overshoot by 40 uA/V at ff and 27 C, where the domain gives 3.6 uA/V.

### Attempts

Each attempt is the design with a few choices changed, sized by the hand model as the design is: the input-device current for its phase-margin aim at the bleeder alone, and Q1 for its recovery aim. `pherail rail --kit sky130 --attempt NAME` writes its netlist, and each was run with `signoff run signoff/rail_sky130.toml` on 2026-12-21, on a copy of the project holding the netlist that this code writes. The `line_decap` copy still had the psrr bench without its zero-volt source in the domain's VDDL connection, which changes no figure.

| Attempt | Changes | Input current | Q1 | Parts added (signed-off cell areas) |
|---|---|---|---|---|
| `gate_mim` | four 2 pF MIMs from Q1's gate to VDD, header active pull 36 um | 5.13 nA | 8 fingers | 4 x `rail_header_miller`, 4,108 um2 |
| `line_decap` | 22 tiles on VDDL (a 2 pF MIM over four 8-finger 5/5 `nfet_01v8` decaps each, 203 pF of line in all), recovery aim 2.8 ns | 1.44 nA | 64 fingers | 22 x (`rail_header_miller` + 4 x `decap_nfet_01v8_f8_w5_l5`), 46,178 um2, or 23,584 um2 with each MIM over its decaps |
| `combined` | both, with 14 tiles (137 pF of line) | 0.87 nA | 48 fingers | 4,108 um2 and 29,386 um2, or 19,116 um2 stacked |

The decap attempt keeps Q1 at 64 fingers, because with 72 the header cascode leaves saturation at ff and 85 C in the model. Lower input currents also lengthen the reference resistor, from 1,589 um to 3,734 um, 13,775 um and 22,990 um of `res_xhigh_po_0p35`, against 1,313 um2 for today's `rail_reference`. None of these areas counts towards the rail pair's `area` row, which has no layout yet. The model keeps one input-device current for both amplifiers, so the footer's current falls with the header's in every attempt, although only VDDL gains capacitance. We did not separate the two, because VDDL alone already voids the sleep-exit runs (25 of the 27).

Supply rejection at every corner and temperature (bench, then the model's figure for the same netlist):

| Corner | Design | `gate_mim` | `line_decap` | `combined` |
|---|---|---|---|---|
| tt, -40 C | 21.31 | 22.24 (22.27) | 42.30 (42.04) | 39.18 (38.32) |
| tt, 27 C | 21.34 | 22.18 (22.24) | 41.43 (41.38) | 38.85 (38.24) |
| tt, 85 C | 15.41 | 19.29 (19.29) | 35.16 (35.19) | 35.60 (35.11) |
| ss, -40 C | 22.37 | 21.45 (22.38) | 43.61 (43.46) | 38.13 (38.64) |
| ss, 27 C | 22.52 | 21.43 (22.39) | 42.95 (43.08) | 37.87 (38.63) |
| ss, 85 C | 21.54 | 21.28 (22.22) | 42.26 (42.43) | 37.61 (38.47) |
| ff, -40 C | 20.07 | 22.93 (22.09) | 40.85 (40.50) | 40.28 (37.93) |
| ff, 27 C | 17.29 | 21.27 (20.63) | 36.82 (36.61) | 38.25 (36.27) |
| ff, 85 C | 3.72 | 6.28 (6.15) | 20.55 (20.40) | 20.46 (20.51) |

Worst figure of every row in the same runs, with the row's corner. A row marked lost keeps less than 90% of the design's margin against its bound, as `python3 -m pherail.rail.margins` judges it from the two runs' `report.json` and `spec/values.csv`.

| Row | Bound | Design | `gate_mim` | `line_decap` | `combined` |
|---|---|---|---|---|---|
| standby_vddl_nominal | 120 to 180 mV | 146.4 (tt) | 145.6 (ss) | 144.9 (tt) | 140.8 (ss), lost |
| standby_vssl_nominal | 120 to 180 mV | 147.1 (ff) | 146.6 (ff) | 145.2 (ff) | 144.1 (ff), lost |
| standby_vddl_drop_cold | 120 to 180 mV | 142.3 (tt) | 142.8 (tt) | 142.6 (tt) | 141.6 (tt) |
| standby_vddl_drop_room | 120 to 180 mV | 141.2 (tt) | 141.6 (tt) | 140.9 (tt) | 139.6 (tt) |
| standby_vddl_drop_hot | 120 to 180 mV | 140.2 (tt) | 139.7 (ss) | 138.6 (ss) | 133.2 (ss), lost |
| standby_vssl_rise_cold | 120 to 180 mV | 141.1 (ff) | 140.5 (ff) | 140.0 (ff) | 140.5 (ff) |
| standby_vssl_rise_room | 120 to 180 mV | 140.5 (ff) | 140.3 (ff) | 140.3 (ff) | 140.9 (ff) |
| standby_vssl_rise_hot | 120 to 180 mV | 140.2 (ff) | 139.7 (ff) | 138.2 (ff) | 137.5 (ff), lost |
| pm_header | at least 45 deg | 64.2 (ff, 100 nA, -40 C) | 67.6 | 62.8 | 67.3 |
| pm_footer | at least 45 deg | 69.1 (ff, 100 nA, 85 C) | 74.2 | 78.0 | 78.9 |
| recovery_vddl | at most 10 ns | 4.46 (ss, 85 C) | 4.61 | 4.09 | 3.86 |
| recovery_vssl | at most 10 ns | 4.23 (ss, 85 C) | 4.24 | 4.26 | 4.28 |
| standby_leakage_ratio | at least 5 | 18.97 (ff, 85 C) | 18.70 | 19.19 | 18.23 |
| controller_standby | at most 5 uA | 2.06 (ff, 85 C) | 1.81 | 1.68 | 1.67 |
| controller_sleep | at most 20 nA | 1.04 (ff, 85 C) | 1.13 | 1.11 | 1.23 |
| psrr_1mhz (stretch) | at least 20 dB | 3.72 (ff, 85 C) | 6.28 | 20.55 | 20.46 |
| sleep_leakage_ratio (stretch) | at least 100 | 3363 (ss, 85 C) | 3444 | 2347, lost | 2590, lost |
| pm_header_bleeder | at least 45 deg | 61.7 (ff, -40 C) | 65.1 | 60.3 | 64.7 |
| pm_footer_bleeder | at least 45 deg | 67.9 (ff, 85 C) | 73.5 | 77.8 | 78.8 |
| trim_codes | -5 to 5 mV | -2.37 (ff, 85 C) | -2.40 | -2.38 | -2.46 |
| sleep_exit_active | at most 10 ns | 6.37 (ss, 85 C) | no value, lost | no value, lost | no value, lost |
| sleep_exit_standby | at most 180 us | 115.9 (ss, -40 C) | no value, lost | no value, lost | no value, lost |
| gate_off_current | at most 0.1 | 0.0061 (ff, 85 C) | 0.0137 | 0.0471, lost | 0.0770, lost |

In all three attempts every run of the sleep-exit bench failed, because a line was still outside its band at the end of the 420 us standby leg (VDDL in 25 of the 27 runs, VSSL in 2), so neither sleep-exit row got a value. Scratch copies of the ss and -40 C run folders with a 12 ms standby leg and a 1 us step bound, run with ngspice outside signoff and not kept, settle into standby after 1,082 us (`gate_mim`) and 1,493 us (`line_decap`). `combined` settled within the 12 ms, but after more than half of it. Into active these copies give 4.77 and 3.42 ns, within the 10 ns row. The model's gate slew (1,026, 654 and 5,483 us) reads the decap attempt 2.3 times low. It counts the charge of the gate node alone, and our reading, not checked by a run, is that the loop must also bring the 203 pF line into its band.

### Decision

`line_decap` and `combined` meet 20 dB at every corner and temperature, with 20.55 and 20.46 dB at ff and 85 C. Neither is kept, and neither is `gate_mim`. Each loses the sleep-exit rows, and `combined` also loses four standby rows. The decap attempts also lose margin on `gate_off_current`, because the OTA current falls eight- to thirteenfold, and on the sleep leakage ratio, because the wider Q1 leaks more in sleep. Each decap attempt also adds more area than the 15,000 um2 row allows for the whole rail pair. The design therefore stays as it is, and `psrr_1mhz` stays open in `signoff/pending` with 3.72 dB at ff and 85 C.

The rule that sinks every line-capacitance route is the phase margin at the lightest load. Its second pole falls with the line, so the OTA's crossover and, with it, the gate's slew out of sleep must follow. A route that keeps the slew needs something this study did not try: a faster start of the gate on leaving sleep, or a larger bleeder in standby. The bleeder is 0.4 uA, and eight times more for 200 pF of line would add about 3.5 uA with its diode to the 2.06 uA of `controller_standby` at ff and 85 C, past the row's 5 uA.

## Trim faults

The trim bench steps all eight codes. Two planted faults, each a patch to `pherail/rail/schematic.py` that says in its first lines that it is a deliberate test bug, were applied to copies of the project, the netlist was rebuilt there, and `signoff sim signoff/rail_sky130.toml trim --schematic --corner tt --samples 0 --at temp=27` was run in each copy on 2026-12-21 on the code of 2ddafd2. A first run on 2026-12-20, before the bias and ladder changes above, gave the same verdicts, with worst errors within 0.15 mV of these.

| Copy | Row `trim_codes` | Worst step error |
|---|---|---|
| unchanged | met | -1.84 mV |
| `faults/trim_swap.patch` (TRIM[0] and TRIM[1] swapped at both ends) | missed, 8 of 16 values outside | -10.95 mV (codes 1, 2, 5 and 6 off by about 10 mV) |
| `faults/trim_stuck.patch` (bit 1 held shorted at both ends) | missed, 8 of 16 values outside | +21.11 mV (codes 0, 1, 4 and 5 off by 19 to 21 mV) |

Signoff counts 15 and 14 values in these runs, not 16, because it counts equal values once (both lines give exactly 0 at code 3). The patches are not in the configuration's fault list, so CI does not run them.

## Gate and bias nodes in standby at ff and 85 C (IR-4)

The own row `gate_off_current` runs `benches/sky130/gate_leakage.sp`, an operating point in standby with every pull and disable in the netlist, and reads each device's drain current by its instance name:

| Node | Drive (nA) | Off current (nA) | Ratio |
|---|---|---|---|
| Q1's gate | 16.6 | 0.018 | 0.0011 |
| Q2's gate | 17.0 | 0.104 | 0.0061 |
| reference diode | 145.7 | 0.0071 | 0.00005 |
| PMOS bias diode | 92.9 | 0.012 | 0.00012 |
| cascode bias diode | 30.7 | 0.012 | 0.00039 |
| bleeder diode | 140.7 | 0.0002 | 0.000001 |

These come from the same run at ff and 85 C. The hand model budgets 0.596 nA on Q1's gate (ratio 0.041), because it takes each off current at the next drain voltage up in its table and at W 4 um. The standby rows pass at ff and 85 C with these devices in place.

## Benches

- `benches/sky130/domain.sp`: 30 stages at fan-out 5 of `nfet_01v8_lvt` (1/0.35) and `pfet_01v8_lvt` (2/0.35), off devices on the local lines, and 20 pF (`line_cap`) on each local line.
- `benches/sky130/standby.sp`: three operating points at -40, 27 and 85 C in one run, so each mismatch sample keeps its draw. One run takes about 3 s under `signoff`.
- `benches/sky130/loop.sp`: a Tian probe in each sense path, T = (Tv Ti - 1) / (Tv + Ti + 2) from a voltage run and a current run, four AC runs in all. At 100 uA the DC solver could reach states with VSSL at tens of volts, carried by the input devices' gate current, so the bench holds the lines apart with a diode from VSSL to VDDL (1e-14 A at 1.5 V of reverse bias) and sets VDDL and VSSL as nodesets.
- `benches/sky130/recovery.sp`: a 50 ns transient from the standby operating point through a 100 ps STBY fall at 20 ns. Each line's figure runs from the edge's 50% point to the last crossing into its band of 2% of VDD, interpolated between samples, and the run fails if a line is outside its band at the end.
- `benches/sky130/sleep_exit.sp`: the same measure from the SLEEP fall, into active (200 ns) and into standby (420 us), over both lines. A run whose transient after the figure is shorter than the figure fails.
- `benches/sky130/controller.sp`: the current into the block's VDD pin less the current out of its VDDL pin, each through a zero-volt source, in standby and in sleep.
- `benches/sky130/leakage.sp`: the currents into the domain from VDDL and from main VDD, each through a zero-volt source, in active, standby and sleep, and their ratios.
- `benches/sky130/psrr.sp`: an AC source on VDD at 1 MHz in standby, with the logic inputs that are high tied to VDD. A zero-volt source in the domain's VDDL connection gives the domain's standby current and its own share of the ripple current, less that of its line capacitance.
- `benches/sky130/trim.sp`: all eight codes without mismatch, printing each code's drop and rise and the step error of each line.
- `benches/sky130/gate_leakage.sp`: see above. It reads devices by their schematic names, so it needs a new reading once the layout is extracted.
