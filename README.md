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
| cdac | cells/cdac.spice, cells/cdac_layout.tcl | 2 x 256 units of cap_mim_m3_1 2 x 2 um, c0 to c9 of 120, 64, 32, 16, 8, 8, 4, 2, 1, 1 units, inverter drivers on vref, an LVT NMOS Vcm gate on c9; drawn, each side its own common-centroid array, both top plates leaving at the centre of the lower edge |
| comparator | cells/comparator.spice, cells/comparator_layout.tcl | StrongARM latch with a pfet_01v8_lvt input pair (4/0.35 um a side in four fingers) on its own n-well, MIM-loaded integration nodes, NAND SR output latch; drawn, the pair as a two-row cross-quad with dummies and the two sides mirrored about clkb |
| vcm_gen | cells/vcm_gen.spice, cells/vcm_gen_layout.tcl | 2 x 299 kOhm res_high_po divider from vref, each arm 14 segments interleaved with the other's between two dummies, series PMOS off in power-down, 2 pF MIM decoupling; drawn |
| bisalt_core | cells/bisalt_core.spice, cells/bisalt_core_layout.tcl | both switches, cdac, comparator, vcm_gen and the kit cells between them and the logic; assembled from the drawn leaves |
| sar_ctrl | rtl/sar_ctrl.sv | BSS sequence, asynchronous power-down and reset with synchronised release, 64-cycle wake-up, gated decision clocks |

cells/cdac.spice is written by cells/gen_cdac.py (`make test` checks that they
agree), and its layout is drawn by cells/cdac_layout.tcl, which reads the
capacitor table in cells/gen_cdac.py. Each drawn block's script runs in Magic
with the kit's MOS generators to build build/BLOCK.gds (`make build`), and the
core's script places the leaves' GDS (section 3). cells/bisalt.spice is the top
level with the logic in ngspice's d_cosim (Verilator), and
cells/bisalt_gates.spice the same macro with the Yosys gate netlist of sar_ctrl
at transistor level, which the power benches use. In both, sky130_fd_sc_hd cells
at transistor level stand between the logic and every analog block, and those
of the core are drawn in its row.

The gate netlist's cells are extracted by Magic from the kit's own layouts
(scripts/kit_cells.py into build/kit_cells.spice), so each transistor carries
its drain and source areas and perimeters and each cell its internal wiring,
as in the core's row. The extraction must give every cell the pins and device
sizes of the kit's schematic. Each net of the logic carries an estimated wire
load of about 1.16 fF for each input that it drives (580 fF in all), from a
line fitted to the wire capacitance of the 314 nets of the flow's routed logic
against their fanout, extracted with the kit's nominal openrcx rules
(flow/wire_load.txt, written by `make wire-load`). The wires that will join
the logic to the core and to the pins in the macro are not counted yet.

## 2. Results

The table below is the specification table of the whole `signoff run` of
2026-12-26, the run of `.ci/run` on a clean clone of commit 232c1dd, with every
row of the six configurations (signoff/bisalt.toml, cdac, comparator,
sample_switch, vcm_gen and bisalt_core). It is written from that run by
`scripts/datasheet_table.py`, which also writes the datasheet's table. Every
whole-circuit figure simulates the capacitance-only extraction of the assembled
core, which holds every drawn block and the routes between them (section 3).
signoff labels these rows "on the schematic" because the macro with the routed
logic is not drawn yet. The block rows run on their own block's extraction. The
model rows run the Python model with parameters from block simulations of the
same netlists at the row's corner. The last column says what each figure was
simulated on. Every figure but those of the power bench and pd_current is the
same as in the clean-clone runs of f311617 and 28069cf, before the gate netlist's
cells were extracted and its nets given wire loads.
The datasheet, doc/datasheet.rst, gives the pins, operating conditions, timing
and curves.

<!-- results table, written by scripts/datasheet_table.py -->

| Row | Limit | Figure | Worst at | Status | Source |
|---|---|---|---|---|---|
| Transistors, whole circuit: SNDR of a -0.5 dBFS sine, 64 samples at 1 MS/s, noise-free transient | at least 55 dB | 59.352 dB | tt | met on the schematic | extracted core |
| Transistors, extracted DAC: 16 DC inputs across full scale, largest error from the endpoint line, untrimmed | at most 2 LSB | 1.0667 LSB (0.46667 to 1.0667) | ff_hot_lv | met on the schematic | extracted core |
| Transistors, extracted DAC: gain error of the 16 DC inputs, reported | no limit | 2.7083 % (2.3958 to 3.5417) | tt | measured on the schematic (stretch) | extracted core |
| Transistors: power-down release to the first code within 2 LSB of its settled value | at most 8 us | 5.0607 us (5.0603 to 5.0607) | ss_cold | met on the schematic | extracted core |
| Transistors: total power from supply and Vref at 1 MS/s | at most 150 uW | 55.267 uW | tt | met on the schematic | extracted core, gate-level logic of extracted kit cells with estimated wire loads |
| Transistors: power-down current from supply and Vref | at most 200 nA | 18.057 nA | tt | met on the schematic (stretch) | extracted core, gate-level logic of extracted kit cells with estimated wire loads |
| Transistors: power-down current from supply and Vref | at most 2000 nA | 1383.5 nA | ff_hot | met on the schematic (stretch) | extracted core, gate-level logic of extracted kit cells with estimated wire loads |
| Transistors, comparator loaded by the logic, extracted once drawn: decision time at 0.5 LSB overdrive | at most 20 ns | 10.153 ns | ss_cold | met on the schematic | extracted comparator |
| Transistors, comparator: input-referred noise, an estimate from .noise | at most 0.6 mV | 0.3505 mV | ss_hot | met on the schematic | extracted comparator |
| Model: SNDR of a -0.5 dBFS sine | at least 55 dB | 60.164 dB | ss_cold | met | model, from the extracted core and comparator |
| Model: SFDR of a -0.5 dBFS sine | at least 70 dB | 68.231 dB | ss_cold | missed (stretch) | model, from the extracted core and comparator |
| Model Monte Carlo: share of 1000 draws with no missing code and \|INL\| at most 1 LSB, offset excluded | at least 99 % | 100 % | ss_cold sample 1 | met | model, from the extracted core and comparator |
| Model run noise-free against the transistor DC-input codes | at most 1 LSB | 0.5 LSB | tt | met | model and the extracted core |
| Self-checking bench of the control logic against the model | at most 0 | 0 | tt | met | RTL and model |
| Reset test in Icarus: outputs that stay unknown after reset | at most 0 | 0 | tt | met | RTL and gate netlist |
| Stock OpenROAD flow: routing, DRC and antenna violations | at most 0 | 0 | tt | met | routed logic layout |
| Stock OpenROAD flow: worst setup slack over the slow and fast corners with a 5% derate | at least 0 ns | 1.575 ns | tt | met | routed logic layout |
| Stock OpenROAD flow: worst hold slack over the slow and fast corners with a 5% derate | at least 0 ns | 0.157 ns | tt | met | routed logic layout |
| Control logic core area after the flow, reported | no limit | 4324.1 um2 | tt | measured (stretch) | routed logic layout |
| Whole circuit with the kit's mismatch: largest error from the endpoint line of the 16 DC inputs | at most 2 LSB | 0.73333 LSB (0.6 to 0.73333) | tt sample 1 | met on the schematic | extracted core |
| Transistors, gate-level logic of kit cells extracted from their layouts, with an estimated wire load on each net: total power from supply and Vref at 1 MS/s | at most 150 uW | 55.267 uW | tt | met on the schematic | extracted core, gate-level logic of extracted kit cells with estimated wire loads |
| Whole circuit, gate-level logic: rising clock edges from power-down release to the first valid, 81 in the RTL | at least 81, at most 81 edges | 81 edges | tt | met on the schematic | extracted core, gate-level logic of extracted kit cells with estimated wire loads |
| DAC with its loads: c0's step from 6.25 ns after the falling edge, the latest the routed logic may deliver it, error at the next comparator edge | at most 4 units | 0.002688 units (0.000896 to 0.002688) | ss_cold | met on the schematic | extracted core |
| DAC with its loads: every step after c0 from 6.25 ns after the falling edge, the latest the routed logic may deliver it, largest error at the next comparator edge | at most 0.25 LSB | 0.070144 LSB (0.0055467 to 0.070144) | ss_cold | met on the schematic | extracted core |
| Model: SNDR of a -0.5 dBFS sine at fast, 1.98 V, 85 C, where the comparator noise is highest | at least 55 dB | 59.037 dB | ff_hot | met | model, from the extracted core and comparator |
| Whole circuit: Vcm at the end of the first sample after power-down release, error from its settled value, 1 % of Vref/2 | at most 6 mV | 4.9071 mV (3.2721 to 4.9071) | ss_hot | met on the schematic | extracted core |
| Whole circuit: largest difference between conversions of one DC level, numerical error or memory | at most 1 LSB | 1 LSB (0 to 1) | ff_hot_lv | met on the schematic | extracted core |
| Front end of the extracted core: top-plate parasitic Cp from the differential step, 4% of C at cap-low | at most 77 fF | 66.904 fF (61.346 to 66.904) | ss_hot | met on the schematic | extracted core |
| Sampling switch: largest tracking tau over 0 to 1.2 V with the array, Cp and the 100 Ohm source | at most 25 ns | 2.9554 ns (1.2511 to 2.9554) | ss_cold | met on the schematic | extracted switch |
| Sampling switch: variation of tau over 0 to 1.2 V, the source of tracking distortion | at most 1.5 ns | 1.1048 ns (0.26686 to 1.1048) | ss_cold | met on the schematic | extracted switch |
| Sampling switches alone: SNDR of the held samples of a -0.5 dBFS sine at 29/64 of the sample rate | at least 58 dB | 67.282 dB (67.282 to 82.199) | ss_cold | met on the schematic | extracted switch |
| Sampling switches alone: SFDR of the same held samples, so that their cubic bow stays within 0.5 LSB | at least 63 dB | 68.56 dB (68.56 to 84.248) | ff_hot_lv | met on the schematic | extracted switch |
| Sampling switch: droop of a held top plate over 750 ns after a 0.54 V DAC step, held at 0 V, at 1.2 V and falling to 0 V | at most 0.25 LSB | 0.21581 LSB (0.01859 to 0.21581) | ff_hot_lv | met on the schematic | extracted switch |
| Sampling switch: smallest reverse bias of a junction on the held top plate at 0 V, at 1.2 V and falling to 0 V, so none conducts | at least 0 V | 0.0014151 V (0.0014151 to 0.0026126) | ff_hot_lv | met on the schematic | extracted switch |
| Comparator: input-referred noise at every corner, an estimate from .noise; highest at fast, 1.98 V, 85 C | at most 0.6 mV | 0.51267 mV (0.24553 to 0.51267) | ff_hot | met on the schematic | extracted comparator |
| Comparator: 16 LSB decision at the 0.88 V common mode of d1, within the 31 ns high phase less the bridge delays | at most 25 ns | 12.97 ns | ss_cold | met on the schematic | extracted comparator |
| Comparator with the kit's mismatch: offset change from the 0.6 V to the 0.88 V common mode (5 LSB), every sample | at most 11.7 mV | 1.4282 mV (0.0366 to 1.4282) | ss_cold sample 7 | met on the schematic | extracted comparator |
| Comparator with the kit's mismatch: mean and three sigma of the offset change from 0.6 V to 0.88 V | at least -11.7, at most 11.7 mV | 2.5468 mV (-2.3576 to 2.5468) | ss_cold, 3sigma of 10 samples | met on the schematic | extracted comparator |
| Comparator with the kit's mismatch: fitted sigma of the offset at the 0.6 V common mode, reported | no limit | 9.4215 mV | ss_cold, sigma of 10 samples | measured on the schematic (stretch) | extracted comparator |
| Extracted DAC with its drivers, loaded by the sampling switches and comparator: largest error of a capacitor's top-plate step from its share of the array, gain removed | at most 0.5 LSB | 0.027553 LSB (0.018066 to 0.027553) | ff_hot | met | extracted DAC, schematic switch and comparator |
| Extracted comparator with no mismatch, loaded by the logic's input cells: largest offset over the common modes 0.56 to 0.88 V | at most 1 mV | 0.45776 mV (0.12818 to 0.45776) | ff_hot | met | extracted comparator |
| Extracted sampling switch: droop of a held top plate over 750 ns after a 0.54 V DAC step, held inputs from 0 to 1.2 V | at most 0.25 LSB | 0.21577 LSB (0.0001282 to 0.21577) | ff_hot | met | extracted switch |
| Extracted sampling switch: smallest reverse bias of a junction on the held top plate at 0 V, at 1.2 V and falling to 0 V, so none conducts | at least 0 V | 0.0020456 V (0.0020456 to 0.0026828) | ff_hot | met | extracted switch |
| Extracted common-mode generator with the DAC's load on vcm: error from its settled value at the end of the first sample after power-down release, 1 % of Vref/2 | at most 6 mV | 4.089 mV (2.6949 to 4.089) | ss_cold | met | extracted vcm_gen |
| Extracted analog core with the routes between its blocks: top-plate parasitic Cp from the differential step, 4% of C at cap-low | at most 77 fF | 66.953 fF (60.749 to 66.953) | ss_cold | met | extracted core |
| Extracted core: largest capacitance from a top plate to a DAC control, the comparator's clock or its outputs. An edge adds it to a capacitor's weight, and the assembly may add 0.02 LSB, a fifth of the DAC's wiring budget: 0.09 fF for 1.98 V edges on the ff_hot array (7.5 fF units at 1.2 V) | at most 0.09 fF | 0.0199 fF | tt | met | extracted core |

<!-- end of results table -->

The static row reads 1.07 LSB at its worst corner (ff_hot_lv). Its error is
the quantisation of the 16 codes against the endpoint line: the codes step by
66 or 67 a level, with no bow. The staircase steps inside a sampling phase,
because the drawn switch couples 6.2 fF of input onto the held plate and a step
during a conversion moved its code. The deck runs at reltol 5e-5. On the core's
extraction that is not tight enough for every conversion: at ff_hot_lv the
level at -0.375 V converted to 345 and then 346, which puts static_repeat at its
1 LSB limit, and a run at half the tolerances gave 345 twice with the same
static and gain figures. The deck's tolerance is not yet tightened, because that
roughly doubles its eight runs (doc/failures.rst, 10.13).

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
| power_wake_edges | 81 against exactly 81 (tt) | an exact count: the RTL takes 81 rising clock edges from release to the first valid, so any other count is a fault of the gate-level simulation |
| static_repeat | 1 LSB against 1 LSB (ff_hot_lv) | numerical error of the static deck at reltol 5e-5 on the core's extraction; a run at half of it gives 0 LSB |
| wakeup_vcm | 4.9 mV against 6 mV (ss_hot) | c9's bottom plate has 25.6 fF of wiring in the redrawn DAC (16.5 fF before), so each conversion takes more charge from vcm and lifts its settled level further above that of the first sample |
| hold_droop, switch_droop | 0.216 LSB against 0.25 LSB (ff_hot) | about 1.3 nA of subthreshold leakage of the LVT NMOS at a 0 V input |
| agreement | 0.50 LSB against 1 LSB (tt) | four of the 16 codes differ by one; the model's gain error is 2.81 % against 2.71 % on the transistors, and the cause was not isolated |

The model's SFDR, a stretch row, is not met (section 4). Every planted fault is
caught, each by its block's own row where one serves, as the faults sections of
the run show. The switch wells left on vin while holding fail switch_droop (0.98
to 44.6 LSB). c0's bottom-plate strap run under its trunk (0.70 to 1.03 LSB) and
c5 typed one unit short in the capacitor table (1.84 to 1.86 LSB) fail
dac_weights. The comparator's dp straps run longer than their mirrors fail
comparator_offset (5.3 to 12.7 mV). The Vcm divider's upper arm left open fails
vcm_wake (12.6 to 16.5 mV). A DAC control run under a top-plate route fails
top_plate_kick (0.412 fF against 0.09 fF). The redundant weight given to d6
fails logic_bench (348 failures).

## 3. Layout

The analog core is assembled by cells/bisalt_core_layout.tcl, which reads the
leaves' GDS and the places of their ports from their labels, places them and
the kit cells, and draws straight wires between the ports. The kit cells stand
in one row with taps along the lower edge, which will face the logic, and every
digital port of the core is on that edge. The comparator sits on the DAC's
centre line directly below the exits of the top plates, with a sampling switch
on each side whose output faces the comparator. The top-plate routes are
0.4 um met4, mirror images of each other, between grounded met4 walls over a
grounded met2 plane. vcm_gen sits above the DAC. The analog ports (vinp, vinn,
vref, vcm) are on the upper edge, and vinp, vref and vcm come down the left side
and vinn the right side on met3. The DAC's controls rise from the row to the
DAC's lower edge, and those under the band of the switches and comparator cross
above it on met1, away from the top-plate routes. The core is shown below
(`make bisalt_core-png`).

![bisalt_core layout](doc/bisalt_core_layout.png)

Each block passes the KLayout and Magic DRC decks with no error and matches its
schematic in LVS, and so does the core. The table below gives the blocks' sizes
and the commands that draw their pictures.

| Block | Size, um | Area, um2 | Picture |
|---|---|---|---|
| bisalt_core | 151.8 x 177.9 | 27007 | `make bisalt_core-png` |
| cdac | 132.0 x 102.5 | 13530 | `make cdac-png` |
| vcm_gen | 78.4 x 26.4 | 2066 | `make vcm_gen-png` |
| comparator | 18.8 x 34.9 | 656 | `make comparator-png` |
| sample_switch, two | 22.7 x 16.2 | 368 each | `make sample_switch-png` |
| kit cells with taps | 150.9 x 2.7 | 410 | in the core's picture |

The blocks take 17398 um2, 64 % of the core. The rest is the band beside the
comparator and switches, the side columns of the analog routes and the crossing
of the DAC's controls.

The DAC is shown below. Each 16 x 16 side holds c0 to c4 with half of c5 in one
group and the rest in a second group at its centre, and the n side is the
mirror image of the p side about the centre line. Both top plates leave the
array there, on 0.3 um met4 trunks beside a grounded met4 line, and run down
between the two banks of drivers to the lower edge. The bottom-plate straps run
on met1 in eight slots in every column, a grounded guard at each plate edge,
the column's nets and grounded fill, each the full height of the array. Met2
pieces under the gaps between rows and columns are tied to the bottom plate of
the unit beside them, so the fringe of the 0.6 um met4 row lines lands on the
unit's own plate. Every unit thus sees the same wiring, 0.546 to 0.550 fF in the
extraction against 0.687 to 0.795 fF in the first drawing, and each top plate has
23.5 fF to ground (32.2 fF before). The per-capacitor table is in the design
review (doc/design_review.rst, section 9).

![cdac layout](doc/cdac_layout.png)

The comparator is drawn by cells/comparator_layout.tcl. The input pair is a
two-row cross-quad, D A A B B D over D B B A A D with dummy fingers on the tail,
so each side has one drain in each row, and the rest of the cell is the p side
mirrored about clkb. The inputs leave on met3 at the upper edge and outp, outn
and clkc on met2 at the lower edge. The extraction gives dp 0.002 fF more than
dn and xp 0.010 fF less than xn.

![comparator layout](doc/comparator_layout.png)

The sampling switch is drawn by cells/sample_switch_layout.tcl. The NMOS and its
res_high_po leg sit in their own p-well over a deep n-well whose ring is on vdd,
the PMOS in its own n-well, and the well switches beside them.

![sample_switch layout](doc/sample_switch_layout.png)

vcm_gen is drawn by cells/vcm_gen_layout.tcl. Each arm of the divider is 14
segments of res_high_po, 0.35 x 20.5 um, interleaved with the other arm's
between a grounded dummy at each end. The series PMOS and the enable inverter
stand in a column beside the ports on the left edge, and the two 22 x 22 um MIMs
beside the resistors. The extracted arms are 299 kOhm at tt, 325 kOhm at ss_cold
and 272 kOhm at ff_hot. Magic counts the met4 over each MIM as overlap with its
met3 bottom plate and adds about 43 fF to each, so the extraction overstates the
decoupling by about 4 %.

![vcm_gen layout](doc/vcm_gen_layout.png)

Every deck that instantiates the core (every whole-circuit bench, frontend,
dac_settling and the model's front end) simulates the core's flat
capacitance-only extraction, which holds the leaves as drawn and the routes
between them. `signoff extract signoff/bisalt_core.toml bisalt_core` matches it
against cells/bisalt_core.spice with the leaves' netlists (792 devices and 31
ports). It holds the 518 MIMs, 32 resistors and the MOS of the leaves' own
extractions, the 118 MOS of the 26 kit cells, and the DAC's 118 dummy MIMs on
vss. The block benches (the comparator's, the switch's, dac_weights and
vcm_settle) simulate their own block's extraction, and the model's Monte Carlo
banks the extracted comparator.

Fill is blocked on met5 only. Read back from GDS, the kit's fill-block layer
becomes obstruction paint in Magic's extraction, and on met4 it removes the
fringe of every met4 edge beside it: with the block on met4 and met5, core_cp
fell from 63.5 to 41.8 fF at tt. With the block on met5 alone the extraction is
the same as without it, core_cp at three corners and C(dp), C(dn), C(xp) and
C(xn) of the comparator included. Chip fill on met4 over the DAC is therefore not
blocked yet, and signoff/pending says so.

## 4. Model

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

In the run of section 2 the model gives 60.2 dB SNDR at ss_cold and 59.0 dB at
ff_hot, where the comparator's noise is highest (0.51 mV), and its SFDR of
68.2 dB at ss_cold misses the 70 dB stretch row, which signoff/pending lists.
`scripts/sfdr_contributions.py` on that run's ss_cold parameters takes out one
source at a time from the noise-free model (68.6 dB SFDR). The table below gives
the result.

| Case | SNDR, dB | SFDR, dB |
|---|---|---|
| noise-free model | 60.69 | 68.59 |
| tracking tau zero | 61.62 | 80.78 |
| DAC steps in ideal ratio, same gain | 60.75 | 68.60 |
| held-sample error zero | 60.72 | 68.75 |

The model's front end alone gives 68.8 dB SFDR for the 64-sample sine at 29/64
of the sample rate, against 69.6 dB for the drawn switches in the switch_track
bench at ss_cold, so the tracking part is that of the switches. A higher SFDR
needs a switch whose tau varies less over the swing, such as a bootstrapped one.

Run noise-free in the same run, the model gives 12 of the 16 transistor DC codes
at tt exactly, and the other four by one code (0.50 LSB rms). Its gain error is
2.81 % against 2.71 % on the transistors. The noise-free model's DNL at ss_cold
is -0.07 LSB and its INL 0.12 LSB. With the first DAC, whose wiring left c0 and
c1 short, they were -0.46 and 0.61 LSB at codes 272 and 752, and the Monte
Carlo yield was 99.2 % for the second kit draw. With the redrawn DAC every draw
of all three kit draws has no missing code and at most 1 LSB of INL (100 %).
The transition search of the design review (section 7) and the run that started
the plates at 0.32 and 0.88 V (c0's step moved by 0.03 to 0.05 LSB) were made
on the first DAC and not repeated.

## 5. Logic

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


## 6. Use

On a fresh machine of this project's kind, two commands are needed:

```
make signoff     # builds the d_cosim library, the gate netlist and the five layouts, then runs signoff on every configuration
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
signoff/bisalt.toml (kind models, every row on the transistors) on 8 cores, and
beside it the drawn blocks' configurations (kind analog, DRC, LVS and each
block's own rows on its extraction) in two chains of one process each:
signoff/bisalt_core.toml, signoff/vcm_gen.toml, signoff/sample_switch.toml and
signoff/comparator.toml in one, signoff/cdac.toml in the other. The target
fails if a configuration is in neither chain.

The project needs the `signoff` command, which judges every row against the
locked limits in signoff/*.limits.toml. Those of bisalt_macro belong to a later
step, and no configuration includes them yet (signoff/pending). Its last line
is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list.

The targets below are run outside CI, and their results are kept in
doc/design_review.rst.

| Command | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the nine crossing corners of benches/crossings.toml |
| `python3 scripts/half_tolerance.py BENCH CORNER [CONFIG]` | one bench with every tolerance of its deck halved |
| `make sine-corners` | the whole-circuit sine at the five locked corners, with the third harmonic split between the held samples and the conversion |
| `make transitions` | the transistor code widths about codes 272, 512 and 752 at ss_cold and ff_hot_lv beside the model's (benches/searches.toml) |
| `PYTHONPATH=. python3 scripts/sfdr_contributions.py RUN/model_parameters.json` | the model's SNDR and SFDR with one error source removed at a time, from a model bench run |
| `make cdac-png`, `make comparator-png`, `make sample_switch-png`, `make vcm_gen-png`, `make bisalt_core-png` | the layout pictures in doc/, with $PYTHON_EXE's klayout module |
| `make wire-load` | the flow's routed logic, and flow/wire_load.txt fitted to its extracted nets |
| `make gates-test`, `make reset-test`, `make cosim-smoke` | the logic bench on the gate netlist, the reset test, and a short d_cosim run |
| `make datasheet-plots`, `python3 scripts/datasheet_table.py LABEL` | the datasheet's curves and the specification tables of the datasheet and this README, from a whole signoff run in build/signoff |

## 7. Run time

The clean-clone `.ci/run` of 232c1dd took 104 minutes on 8 cores (789 CPU
minutes), over the 30 minutes aimed at, and every configuration ended SIGNOFF
PASS. Its benches ran about four times as long as in the run of 28069cf below,
those that did not change too (the static runs 41.6 to 45.6 minutes, the sine
64.7), so the machine set most of that time. The power bench took 47.6 minutes
and pd_current 18.1 and 19.9, on the gate netlist of extracted cells with wire
loads. In that run the flow took 6.2 of its 8 minutes, dac_settling 12.5 of 15
and the model 15.6 of 20.

The clean-clone `.ci/run` of 28069cf took 27.7 minutes on 8 cores (212 CPU
minutes). The whole-circuit configuration's rows took 27.1 minutes and its one
fault 2 s. Beside it the two chains of block configurations ended after 12 and
11 minutes: the core, vcm_gen, the switch and the comparator in one (the
comparator's rows and fault 10 minutes of it), the DAC with its two faults in
the other. The run of f311617, with a half-tolerance static run beside it, took
44.5 minutes.

The whole-circuit benches now simulate the core's flat extraction, which has
more coupling capacitors than the leaves' extractions together, and run more
slowly. In a side-by-side check at tt (`signoff sim`, with an intermediate
drawing of the DAC) a static run took 12.1 minutes on the core's extraction and
9.0 minutes on the leaves', with the same number of time points. In the run of
28069cf the longest runs were the sine (15.6 minutes), the three Monte Carlo
samples (12.3 to 13.5), the agreement bench (12.7), the power bench (11.8) and
the eight static runs (7.9 to 11.4). Each bench's `minutes` in
signoff/bisalt.toml is at least three times its run in the slower run of
f311617, and those of power and pd_current about three times their runs on the
extracted cells with six other simulations beside them.
