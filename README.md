# bisalt

bisalt is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 for a
sensor-readout chip. The input is sampled on the top plates of a binary MIM
capacitor DAC and converted by bidirectional single-side (BSS) switching. After
the first decision the MSB capacitor moves once from ground to Vref on the lower
side, every later capacitor moves once from Vref to ground on the higher side,
and the LSB capacitor moves to Vcm for one extra decision. The comparator's
common mode ends about 36 mV below Vcm, because c0 (120 units) is 15.5 units
short of the later moves on the other side. The macro runs from one supply of 1.5 to 1.98 V and a
1.2 V reference (2.4 Vpp differential full scale), and has a power-down pin with a
fixed wake-up of 64 clock cycles. Its datasheet is doc/datasheet.rst.

## 1. Block diagram

```
 vinp ──[sample_switch]──┬── top_p ───────────┐
                         │   cdac (2 x 256 u)  ├──[comparator]── outp/outn ──┐
 vinn ──[sample_switch]──┴── top_n ───────────┘        ▲ clkc                │
                             ▲ cp[9:0] cn[9:0]  ▲ vcm   │                     ▼
 vref ───────────────────────────────────[vcm_gen]◄── vcm_en ◄──────── [sar_ctrl] ◄── clk rst_n pd
                                                                             └──► code[9:0] valid
```

The blocks are given in the table below.

| Block | File | Design |
|---|---|---|
| sample_switch | cells/sample_switch.spice, cells/sample_switch_layout.tcl | LVT transmission gate (NMOS 20/0.15 um with about 550 Ohm of res_high_po in its leg, PMOS 14/0.35 um), wells on vin while tracking and on the rails while holding, NMOS opened first, a 1 x 2 um MIM from sw_b that lifts a plate held at 0 V above ground; drawn |
| cdac | cells/cdac.spice, cells/cdac_layout.tcl | 2 x 256 units of cap_mim_m3_1 2 x 2 um, c0 to c9 of 120, 64, 32, 16, 8, 8, 4, 2, 1, 1 units, inverter drivers on vref, an LVT NMOS Vcm gate on c9; drawn, each side its own common-centroid array |
| comparator | cells/comparator.spice, cells/comparator_layout.tcl | StrongARM latch with a pfet_01v8_lvt input pair (4/0.35 um a side in four fingers) on its own n-well, MIM-loaded integration nodes, NAND SR output latch; drawn, the pair as a two-row cross-quad with dummies and the two sides mirrored about clkb |
| vcm_gen | cells/vcm_gen.spice | 2 x 300 kOhm res_high_po divider from vref (299 kOhm an arm at tt), series PMOS off in power-down, 2 pF MIM decoupling |
| sar_ctrl | rtl/sar_ctrl.sv | BSS sequence, asynchronous power-down and reset with synchronised release, 64-cycle wake-up, gated decision clocks |

cells/cdac.spice is written by cells/gen_cdac.py (`make test` checks that they
agree), and its layout is drawn by cells/cdac_layout.tcl, which Magic runs with the kit's
MOS generators to build build/cdac.gds (`make build`). Both read the capacitor
table in cells/gen_cdac.py. cells/bisalt.spice is the top level with the logic in
ngspice's d_cosim (Verilator), and cells/bisalt_gates.spice the same macro with
the Yosys gate netlist of sar_ctrl at transistor level, which the power benches
use. In both, sky130_fd_sc_hd cells at transistor level stand between the logic
and every analog block.

The DAC layout is shown below (`make cdac-png`). Each 16 x 16 side holds c0 to
c4 with half of c5 in one group and the rest in a second group at its centre,
and the two sides are mirrored about one grounded met4 line inside a ring of
grounded dummies. Top plates are on met4 and leave the array at its lower edge,
bottom-plate straps run on met2 under the plates, and the drivers sit along the
lower edge.

![cdac layout](doc/cdac_layout.png)

The comparator is drawn by cells/comparator_layout.tcl (18.8 x 34.9 um,
`make comparator-png`). The input pair is a two-row cross-quad, D A A B B D over
D B B A A D with dummy fingers on the tail, so each side has one drain in each
row, and the rest of the cell is the p side mirrored about clkb. The inputs
leave on met3 at the upper edge, which will face the DAC, and outp, outn and
clkc on met2 at the lower edge, which will face the logic. The extraction gives
dp 0.002 fF more than dn and xp 0.010 fF less than xn.

![comparator layout](doc/comparator_layout.png)

The sampling switch is drawn by cells/sample_switch_layout.tcl (22.7 x 16.2 um,
`make sample_switch-png`). The NMOS and its res_high_po leg sit in their own
p-well over a deep n-well whose ring is on vdd, the PMOS in its own n-well, and
the well switches beside them.

![sample_switch layout](doc/sample_switch_layout.png)

No leaf carries Magic's fill-block layer yet. Read back into Magic for the
extraction, it becomes obstruction paint on every metal and shields the wires
from the substrate, so the comparator's C(dp) fell from 8.6 to 2.7 fF. How fill
is blocked without changing the extraction is left to the assembled core.

## 2. Results

The table below is the specification table of the whole `signoff run` of
2026-12-25, the run of `.ci/run` on a clean clone of commit abe1263, with every
row of signoff/bisalt.toml, signoff/cdac.toml, signoff/comparator.toml and
signoff/sample_switch.toml. It is written from that run by
`scripts/datasheet_table.py`, which also writes the datasheet's table. Every
whole-circuit figure simulates the capacitance-only extractions of the drawn
cdac, sample_switch and comparator with vcm_gen and the kit cells between the
blocks as schematics, which signoff labels "on the schematic" because not every
block is drawn yet. The block rows run on their own block's extraction. The
model rows run the Python model with parameters from block simulations of the
same netlists at the row's corner. The last column says what each figure was
simulated on. The datasheet, doc/datasheet.rst, gives the pins, operating
conditions, timing and curves.

<!-- results table, written by scripts/datasheet_table.py -->

| Row | Limit | Figure | Worst at | Status | Source |
|---|---|---|---|---|---|
| Transistors, whole circuit: SNDR of a -0.5 dBFS sine, 64 samples at 1 MS/s, noise-free transient | at least 55 dB | 58.977 dB | tt | met on the schematic | extracted DAC, switch and comparator, schematic vcm_gen |
| Transistors, extracted DAC: 16 DC inputs across full scale, largest error from the endpoint line, untrimmed | at most 2 LSB | 1 LSB (0.6 to 1) | ss_hot | met on the schematic | extracted DAC, switch and comparator, schematic vcm_gen |
| Transistors, extracted DAC: gain error of the 16 DC inputs, reported | no limit | 2.8125 % (2.3958 to 3.6458) | tt | measured on the schematic (stretch) | extracted DAC, switch and comparator, schematic vcm_gen |
| Transistors: power-down release to the first code within 2 LSB of its settled value | at most 8 us | 5.0607 us (5.0603 to 5.0607) | ss_cold | met on the schematic | extracted DAC, switch and comparator, schematic vcm_gen |
| Transistors: total power from supply and Vref at 1 MS/s | at most 150 uW | 33.255 uW | tt | met on the schematic | extracted DAC, switch and comparator, schematic vcm_gen |
| Transistors: power-down current from supply and Vref | at most 200 nA | 15.075 nA | tt | met on the schematic (stretch) | extracted DAC, switch and comparator, schematic vcm_gen |
| Transistors: power-down current from supply and Vref | at most 2000 nA | 1366.9 nA | ff_hot | met on the schematic (stretch) | extracted DAC, switch and comparator, schematic vcm_gen |
| Transistors, comparator loaded by the logic, extracted once drawn: decision time at 0.5 LSB overdrive | at most 20 ns | 10.153 ns | ss_cold | met on the schematic | extracted comparator |
| Transistors, comparator: input-referred noise, an estimate from .noise | at most 0.6 mV | 0.3505 mV | ss_hot | met on the schematic | extracted comparator |
| Model: SNDR of a -0.5 dBFS sine | at least 55 dB | 58.816 dB | ss_cold | met on the schematic | model, from the extracted DAC, switch and comparator |
| Model: SFDR of a -0.5 dBFS sine | at least 70 dB | 66.085 dB | ss_cold | missed on the schematic (stretch) | model, from the extracted DAC, switch and comparator |
| Model Monte Carlo: share of 1000 draws with no missing code and \|INL\| at most 1 LSB, offset excluded | at least 99 % | 99.2 % (99.2 to 99.9) | ss_cold sample 2 | met on the schematic | model, from the extracted DAC, switch and comparator |
| Model run noise-free against the transistor DC-input codes | at most 1 LSB | 0.55902 LSB | tt | met on the schematic | model and the extracted DAC, switch and comparator |
| Self-checking bench of the control logic against the model | at most 0 | 0 | tt | met | RTL and model |
| Reset test in Icarus: outputs that stay unknown after reset | at most 0 | 0 | tt | met | RTL and gate netlist |
| Stock OpenROAD flow: routing, DRC and antenna violations | at most 0 | 0 | tt | met | routed logic layout |
| Stock OpenROAD flow: worst setup slack over the slow and fast corners with a 5% derate | at least 0 ns | 1.575 ns | tt | met | routed logic layout |
| Stock OpenROAD flow: worst hold slack over the slow and fast corners with a 5% derate | at least 0 ns | 0.157 ns | tt | met | routed logic layout |
| Control logic core area after the flow, reported | no limit | 4324.1 um2 | tt | measured (stretch) | routed logic layout |
| Front end with the extracted DAC: top-plate parasitic Cp from the differential step, 4% of C at cap-low | at most 77 fF | 72.382 fF (65.722 to 72.382) | ss_cold | met on the schematic | extracted DAC, switch and comparator |
| Sampling switch: largest tracking tau over 0 to 1.2 V with the array, Cp and the 100 Ohm source | at most 25 ns | 2.9554 ns (1.2511 to 2.9554) | ss_cold | met on the schematic | extracted switch |
| Sampling switch: variation of tau over 0 to 1.2 V, the source of tracking distortion | at most 1.5 ns | 1.1048 ns (0.26686 to 1.1048) | ss_cold | met on the schematic | extracted switch |
| Sampling switches alone: SNDR of the held samples of a -0.5 dBFS sine at 29/64 of the sample rate | at least 58 dB | 67.282 dB (67.282 to 82.199) | ss_cold | met on the schematic | extracted switch |
| Sampling switches alone: SFDR of the same held samples, so that their cubic bow stays within 0.5 LSB | at least 63 dB | 68.56 dB (68.56 to 84.248) | ff_hot_lv | met on the schematic | extracted switch |
| Sampling switch: droop of a held top plate over 750 ns after a 0.54 V DAC step, held at 0 V, at 1.2 V and falling to 0 V | at most 0.25 LSB | 0.21585 LSB (0.0001282 to 0.21585) | ff_hot | met on the schematic | extracted switch |
| Sampling switch: smallest reverse bias of a junction on the held top plate at 0 V, at 1.2 V and falling to 0 V, so none conducts | at least 0 V | 0.0014151 V (0.0014151 to 0.0026786) | ff_hot_lv | met on the schematic | extracted switch |
| Comparator: input-referred noise at every corner, an estimate from .noise; highest at fast, 1.98 V, 85 C | at most 0.6 mV | 0.51267 mV (0.24553 to 0.51267) | ff_hot | met on the schematic | extracted comparator |
| Model: SNDR of a -0.5 dBFS sine at fast, 1.98 V, 85 C, where the comparator noise is highest | at least 55 dB | 56.959 dB | ff_hot | met on the schematic | model, from the extracted DAC, switch and comparator |
| Comparator: 16 LSB decision at the 0.88 V common mode of d1, within the 31 ns high phase less the bridge delays | at most 25 ns | 12.97 ns | ss_cold | met on the schematic | extracted comparator |
| Whole circuit: largest difference between conversions of one DC level, numerical error or memory | at most 1 LSB | 0 LSB | tt | met on the schematic | extracted DAC, switch and comparator, schematic vcm_gen |
| Whole circuit with the kit's mismatch: largest error from the endpoint line of the 16 DC inputs | at most 2 LSB | 0.8 LSB | tt sample 1 | met on the schematic | extracted DAC, switch and comparator, schematic vcm_gen |
| DAC with its loads: c0's step from 6.25 ns after the falling edge, the latest the routed logic may deliver it, error at the next comparator edge | at most 4 units | 0.007808 units (0.00074667 to 0.007808) | ss_cold | met on the schematic | extracted DAC, switch and comparator, schematic vcm_gen |
| DAC with its loads: every step after c0 from 6.25 ns after the falling edge, the latest the routed logic may deliver it, largest error at the next comparator edge | at most 0.25 LSB | 0.041941 LSB (0.0046933 to 0.041941) | ss_cold | met on the schematic | extracted DAC, switch and comparator, schematic vcm_gen |
| Whole circuit: Vcm at the end of the first sample after power-down release, error from its settled value, 1 % of Vref/2 | at most 6 mV | 3.93 mV (2.5346 to 3.93) | ss_hot | met on the schematic | extracted DAC, switch and comparator, schematic vcm_gen |
| Comparator with the kit's mismatch: offset change from the 0.6 V to the 0.88 V common mode (5 LSB), every sample | at most 11.7 mV | 1.4282 mV (0.0366 to 1.4282) | ss_cold sample 7 | met on the schematic | extracted comparator |
| Comparator with the kit's mismatch: mean and three sigma of the offset change from 0.6 V to 0.88 V | at least -11.7, at most 11.7 mV | 2.5468 mV (-2.3576 to 2.5468) | ss_cold, 3sigma of 10 samples | met on the schematic | extracted comparator |
| Comparator with the kit's mismatch: fitted sigma of the offset at the 0.6 V common mode, reported | no limit | 9.4215 mV | ss_cold, sigma of 10 samples | measured on the schematic (stretch) | extracted comparator |
| Extracted DAC with its drivers, loaded by the sampling switches and comparator: largest error of a capacitor's top-plate step from its share of the array, gain removed | at most 0.5 LSB | 0.22121 LSB (0.15201 to 0.22121) | ff_hot | met | extracted DAC, schematic switch and comparator |
| Extracted comparator with no mismatch, loaded by the logic's input cells: largest offset over the common modes 0.56 to 0.88 V | at most 1 mV | 0.45776 mV (0.12818 to 0.45776) | ff_hot | met | extracted comparator |
| Extracted sampling switch: droop of a held top plate over 750 ns after a 0.54 V DAC step, held inputs from 0 to 1.2 V | at most 0.25 LSB | 0.21577 LSB (0.0001282 to 0.21577) | ff_hot | met | extracted switch |

<!-- end of results table -->

The static row has 1 LSB of margin at its worst corner (ss_hot). Its error is
the quantisation of the 16 codes against the endpoint line: the codes step by
65 or 66 a level, with no bow. The staircase steps inside a sampling phase,
because the drawn switch couples 6.2 fF of input onto the held plate and a step
during a conversion moved its code. The deck runs at reltol 5e-5, because at
1e-4 one code at ss_cold moved by 1 LSB against a run at half of it.

The drawn cdac, comparator and sample_switch each pass the KLayout and Magic
DRC decks with no error and match their schematics in LVS. The cdac is
128.3 x 102.5 um (13151 um2), the comparator 18.8 x 34.9 um (656 um2) and the
switch 22.7 x 16.2 um (368 um2). The DAC's extraction shows 32 fF from each top
plate to ground and none between top_p and top_n, which the grounded met4 line
between the sides shields.

The comparator's offset is not corrected and moves the transfer by up to about
12 LSB at 3 sigma (9.4 mV sigma over ten draws of the kit's mismatch on the
drawn cell, 13.9 mV as first sized). Four times the pair's area took it to
7.0 mV, but with the drawn switch it put Cp at 85 fF against 77 fF, so the pair
kept its first area and the latch PMOS were made four times wider. Only the
offset's change along the common-mode path must fit the redundancy.

The noise rows are the .noise figure. The bench also prints a hand estimate,
4kT(2/3) over the pair's gm integrated across the integration window, taken
from a replica of one input device, which reads 6 to 12 % below .noise at the
five corners.

Several rows sit close to their limits, for the reasons below.

| Row | Figure and limit | Cause |
|---|---|---|
| model_mc | 99.2 % against 99 % (second kit draw) | the drawn DAC's wiring leaves c0 and c1 short, so codes 272 and 752 are 0.54 LSB wide at ss_cold, and a draw whose offset changes most along the common-mode path loses one of them; the DAC is redrawn with even wiring in the next step |
| frontend_cp | 72.4 fF against 77 fF (ss_cold) | the drawn switch's 1 x 2 um MIM and finger stripes add about 10 fF, the drawn comparator about 6 fF |
| hold_droop, switch_droop | 0.216 LSB against 0.25 LSB (ff_hot) | about 1.3 nA of subthreshold leakage of the LVT NMOS at a 0 V input |
| agreement | 0.56 LSB against 1 LSB (tt) | five of the 16 codes differ by one; the model's gain error is 3.02 % against 2.81 % on the transistors, and the cause was not isolated |

The model's SFDR, a stretch row, is not met (section 3). Every planted fault is
caught, as the faults sections of the run show: the switch wells left on vin
while holding, now a patch of the layout script, fail hold_droop (0.98 to
44.6 LSB), c0's bottom-plate strap under the top-plate trunk fails dac_weights
(0.51 to 0.75 LSB), c5 typed one unit short in the capacitor table fails
model_sndr (44.8 dB), the redundant weight given to d6 fails logic_bench (348
failures), the comparator's dp straps run longer than their mirrors fail
comparator_offset (5.3 to 12.7 mV), and the Vcm divider's upper arm left open
fails wakeup_vcm (10.1 to 14.1 mV) while the wakeup row still reads 5.06 us.

## 3. Model

bisalt/model.py is the behavioural model. The top plates track the input
through a first-order switch whose tau follows the input, and the opening adds
the held-sample error that the transistors show at DC. The eleven BSS decisions
then move each capacitor by its own top-plate step, and the comparator decides
on the plates' difference less its offset at their common mode, with its noise,
and keeps its last state when its delay at that overdrive runs past the clkc
high phase. The codes are the weighted sum of the decisions.

Its parameters come from block decks that each model bench runs at its own
corner through signoff's header and netlist (bisalt/bench.py, bisalt/spice.py),
so the DAC is the extraction of its layout. The decks are listed below.

| Deck | Gives |
|---|---|
| benches/model_frontend.sp | the macro's front end (bisalt_core with its drivers, the extracted cdac, switches and comparator load): the held-sample error at 13 DC inputs and the differential top-plate step of each of the 20 moves |
| benches/switch_ron.sp | on-resistance against input, with the plate capacitance from the steps giving tau |
| benches/comparator_cm.sp | offset and 0.5 LSB delay at 0.56, 0.60, 0.73 and 0.88 V, and the delay at 0.05, 0.5, 4 and 32 LSB at 0.60 V |
| benches/noise.sp | input-referred noise from .noise, an estimate |
| benches/mismatch_banks.sp | model_mc only: 64 unit capacitors and 32 comparators, each its own instance, for the unit sigma and the offset's spread and change from 0.60 to 0.88 V in one kit draw |

The model bench converts a -0.5 dBFS sine of 1857 cycles in 4096 samples, the
coherent frequency nearest 29/64 of the sample rate, with comparator noise from
a fixed seed, and a noise-free ramp of 64 inputs a LSB for DNL and INL. The
Monte Carlo bench draws every capacitor's units and the comparator's offset line
1000 times about each kit draw, and judges each draw from a ramp of 64 inputs a
LSB. The agreement bench runs the static deck on the transistors and the model,
noise-free, at the same 16 DC inputs. The SNDR, DNL, INL and code record code in
bisalt/measure.py has its own tests (tests/test_model.py, with records in
tests/cases written by tests/cases/make_cases.py).

In the run of section 2 the model gives 58.8 dB SNDR at ss_cold and 57.0 dB at
ff_hot, where the comparator's noise is highest (0.51 mV), and its SFDR of
66.1 dB at ss_cold misses the 70 dB stretch row, which signoff/pending lists.
`scripts/sfdr_contributions.py` on that run's ss_cold parameters takes out one
source at a time from the noise-free model (66.2 dB SFDR). The table below gives
the result.

| Case | SNDR, dB | SFDR, dB |
|---|---|---|
| noise-free model | 59.11 | 66.19 |
| tracking tau zero | 59.91 | 70.25 |
| DAC steps in ideal ratio, same gain | 60.68 | 68.81 |
| held-sample error zero | 59.39 | 66.77 |

The model's front end alone gives 68.8 dB SFDR for the 64-sample sine at 29/64
of the sample rate, against 69.6 dB for the drawn switches in the switch_track
bench at ss_cold, so the tracking part is that of the switches. A higher SFDR
needs a switch whose tau varies less over the swing, such as a bootstrapped one.

Run noise-free in the same run, the model gives 11 of the 16 transistor DC codes
at tt exactly, and the other five by one code (0.56 LSB rms), the two end ones
among them. Its gain error is 3.02 % against 2.81 % on the transistors. The
noise-free model's DNL at ss_cold is -0.46 LSB at codes 272 and 752 and its INL
0.61 LSB. Both come from the drawn DAC's steps: with gain removed, c0 and c1
are short and c4 is long, within the 0.5 LSB of the dac_weights row. The
transistor code widths about those codes agree with the model's within the
1/8 LSB that `make transitions` resolves (doc/design_review.rst, section 7). An
offset that changes along the common-mode path moves those two transitions
against the last decisions, so the Monte Carlo draws that miss a code are those
with the largest offset change. The yield is 99.2 % for the second kit draw and
99.8 and 99.9 % for the other two. The model's steps are taken at one plate
voltage, and a run with the plates started at 0.32 and 0.88 V moved c0's step by
0.03 to 0.05 LSB.

## 4. Logic

rtl/sar_ctrl.sv is checked by two Icarus benches and the stock OpenROAD flow.

| Check | What it does |
|---|---|
| logic_bench (benches/sar_ctrl_tb.sv, `python3 -m bisalt.logic bench`) | converts 96 held inputs from the model's vector file, across and beyond full scale and near zero, with the model's ideal steps as the comparator, and checks every code and the protocol; pd and rst_n are asserted in every cycle of a conversion and of the wake-up, with clk running and stopped high and low |
| logic_reset (benches/sar_ctrl_reset_tb.sv, `python3 -m bisalt.logic reset`) | counts X or Z on the outputs after reset or power-down from power-up, from every cycle of wake-up and conversion and from deposited register states, on the RTL and the gate netlist |
| flow (flow/run.sh) | the stock ORFS flow of sar_ctrl on sky130hd through routing with the slow and fast Liberty and a 5 % derate, then each corner alone in OpenSTA |

The flow routes sar_ctrl in a 70.8 x 70.8 um die (core 4324 um2, 66 %
utilised, 300 cells) with no routing, antenna, placement or connection
violation. Judged one corner at a time with a 5 % derate, its worst setup slack
is 1.575 ns at ss_100C_1v40 and its worst hold slack 0.157 ns at ff_n40C_1v95.
The constraints are in flow/constraint.sdc and described in the datasheet's
timing section.


## 5. Use

On a fresh machine of this project's kind, two commands are needed:

```
make signoff     # builds the d_cosim library, the gate netlist and the three layouts, then runs signoff on every configuration
make test        # the DAC generator check, the logic bench on the RTL and the pytest tests
```

Both build a virtual environment in build/venv from requirements.txt first, and
the Makefile puts it at the front of the PATH, so every Python command runs in
it, signoff's post commands and command benches included. This is needed where
the system python3 refuses pip as an externally managed environment, as
Debian 13's does. To run `signoff sim` or a script by hand, activate it first
(`. build/venv/bin/activate`).

`.ci/run` installs what it uses and runs `make build`, `make test` and
`make signoff`, then prints signoff/pending. `make signoff` runs
signoff/bisalt.toml (kind models, every row on the transistors) on 7 cores, and
beside it the drawn leaves' configurations (kind analog, DRC, LVS and each
leaf's own row on its extraction) one after another on the eighth:
signoff/cdac.toml, signoff/comparator.toml and signoff/sample_switch.toml, which
take about 4, 6.5 and 0.2 minutes.

The project needs the `signoff` command, which judges every row against the
locked limits in signoff/*.limits.toml. Those of vcm_gen, bisalt_core and
bisalt_macro belong to later steps and no configuration includes them yet
(signoff/pending). Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

The targets below are run outside CI, and their results are kept in
doc/design_review.rst.

| Command | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the nine crossing corners of benches/crossings.toml |
| `python3 scripts/half_tolerance.py BENCH CORNER [CONFIG]` | one bench with every tolerance of its deck halved |
| `make sine-corners` | the whole-circuit sine at the five locked corners, with the third harmonic split between the held samples and the conversion |
| `make transitions` | the transistor code widths about codes 272, 512 and 752 at ss_cold and ff_hot_lv beside the model's (benches/searches.toml) |
| `PYTHONPATH=. python3 scripts/sfdr_contributions.py RUN/model_parameters.json` | the model's SNDR and SFDR with one error source removed at a time, from a model bench run |
| `make cdac-png`, `make comparator-png`, `make sample_switch-png` | the layout pictures in doc/, with $PYTHON_EXE's klayout module |
| `make gates-test`, `make reset-test`, `make cosim-smoke` | the logic bench on the gate netlist, the reset test, and a short d_cosim run |
| `make datasheet-plots`, `python3 scripts/datasheet_table.py LABEL` | the datasheet's curves and the specification tables of the datasheet and this README, from a whole signoff run in build/signoff |

## 6. Run time

The clean-clone `.ci/run` of section 2 took 33.2 minutes on 8 cores (191 CPU
minutes), three minutes over the 30 minutes aimed at. An earlier clean-clone
run, of commit 871528a, gave the same tables in 32.1 minutes. The models
configuration's rows took 25.4 minutes and its four faults 7.2 minutes after
them, while the drawn leaves' checks and faults ran beside them on one core for
11.8 minutes.
The longest single runs are the gate-level power bench (13.7 minutes), the
three Monte Carlo samples (10.6 to 12.8 minutes each, most of it the 32 drawn
comparators of the mismatch banks), the sine bench (70 us of whole circuit,
10.5 minutes), the agreement bench (9.7 minutes, its static deck and the model's
block decks at tt) and the eight static runs (5.7 to 7.0 minutes each). The
Vcm fault reruns the wake-up bench at five corners, and the c5 fault the model
bench at ss_cold. The minutes over the aim come from the static deck's tighter
tolerance, reltol 5e-5 against 1e-4, and the larger banks. The other
whole-circuit decks run at reltol 1e-4 with KLU and device bypass. Each bench's
`minutes` in signoff/bisalt.toml is at least three times its run in that whole
run.
