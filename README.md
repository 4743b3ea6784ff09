# bisalt

bisalt is a 10-bit, 1 MS/s differential SAR ADC hard macro on SKY130 for a
sensor-readout chip. The input is sampled on the top plates of a binary MIM
capacitor DAC and converted by bidirectional single-side (BSS) switching. After
the first decision the MSB capacitor moves once from ground to Vref on the lower
side, every later capacitor moves once from Vref to ground on the higher side,
and the LSB capacitor moves to Vcm for one extra decision, so the comparator's
common mode returns to Vcm. The macro runs from one supply of 1.5 to 1.98 V and a
1.2 V reference (2.4 Vpp differential full scale), and has a power-down pin with a
fixed wake-up of 64 clock cycles.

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
| sample_switch | cells/sample_switch.spice | LVT transmission gate (NMOS 20/0.15 um with about 550 Ohm of res_high_po in its leg, PMOS 14/0.35 um), wells on vin while tracking and on the rails while holding, NMOS opened first |
| cdac | cells/cdac.spice, cells/cdac_layout.tcl | 2 x 256 units of cap_mim_m3_1 2 x 2 um, c0 to c9 of 120, 64, 32, 16, 8, 8, 4, 2, 1, 1 units, inverter drivers on vref, a Vcm gate on c9; drawn, each side its own common-centroid array |
| comparator | cells/comparator.spice | StrongARM latch with a pfet_01v8_lvt input pair on its own n-well, MIM-loaded integration nodes, NAND SR output latch |
| vcm_gen | cells/vcm_gen.spice | 2 x 150 kOhm res_high_po divider from vref, series PMOS off in power-down, 10 pF MIM decoupling |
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

## 2. Results

The table below is the specification table of the whole `signoff run` of
2026-12-25, the run of `.ci/run` on a clean clone of commit 2cd26af. Every
whole-circuit figure simulates the capacitance-only extraction of the drawn cdac with the other blocks as
schematics, which signoff labels "on the schematic" because not every block is
drawn. The block rows say which netlist they simulate. No figure is from the
model, which is not built yet.

| Row | Limit | Worst figure | At | All corners | Source |
|---|---|---|---|---|---|
| Whole circuit: SNDR of a -0.5 dBFS sine, 64 samples at 1 MS/s, noise-free | at least 55 dB | 60.16 dB (SFDR 67.2 dB) | tt | tt only | extracted cdac, schematic blocks |
| Whole circuit: 16 DC inputs, largest error from the endpoint line, untrimmed | at most 2 LSB | 0.80 LSB | tt, ff_hot_lv | 0.47 to 0.80 | extracted cdac, schematic blocks |
| Whole circuit: gain error of the 16 DC inputs, reported | reported | 3.02 % | ff_hot_lv | 1.77 to 3.02 | extracted cdac, schematic blocks |
| Whole circuit: largest difference between conversions of one DC level | at most 1 LSB | 0 LSB | every corner | 0 | extracted cdac, schematic blocks |
| Whole circuit with the kit's mismatch, three draws: largest endpoint error | at most 2 LSB | 0.80 LSB | tt | 0.67 to 0.80 | extracted cdac, schematic blocks |
| Whole circuit: power-down release to a first code within 2 LSB of its settled value | at most 8 us | 5.066 us | ss_cold | 5.003 to 5.066 | extracted cdac, schematic blocks |
| Whole circuit, gate-level logic: power from supply and Vref at 1 MS/s | at most 150 uW | 33.97 uW | tt | tt only | extracted cdac, schematic blocks |
| Whole circuit, gate-level logic: power-down current, clk stopped (stretch) | at most 200 nA | 15.69 nA | tt | tt only | extracted cdac, schematic blocks |
| Whole circuit, gate-level logic: power-down current, clk stopped (stretch) | at most 2000 nA | 1368 nA | ff_hot | ff_hot only | extracted cdac, schematic blocks |
| Comparator loaded by the logic: decision at 0.5 LSB overdrive | at most 20 ns | 8.61 ns | ss_cold | ss_cold only | schematic |
| Comparator: 16 LSB decision at the 0.88 V common mode of d1 | at most 25 ns | 10.85 ns | ss_cold | ss_cold only | schematic |
| Comparator: input-referred noise, an estimate from .noise | at most 0.6 mV | 0.345 mV | ss_hot | ss_hot only | schematic |
| Comparator, 10 mismatch draws: offset change from 0.6 V to 0.88 V common mode | at most 11.7 mV | 1.43 mV | ss_cold | 0.04 to 1.43; 3 sigma -2.20 to 2.07 | schematic |
| Comparator, 10 mismatch draws: sigma of the offset at 0.6 V, reported | reported | 13.9 mV | ss_cold | | schematic |
| Front end: top-plate Cp from the differential step, 4% of C at cap-low | at most 77 fF | 51.9 fF | ss_hot | 48.1 to 51.9 | extracted cdac, schematic switch and comparator |
| Sampling switch: largest tracking tau over 0 to 1.2 V | at most 25 ns | 2.93 ns | ss_cold | 1.25 to 2.93 | schematic |
| Sampling switch: variation of tau over 0 to 1.2 V | at most 1.5 ns | 1.08 ns | ss_cold | 0.27 to 1.08 | schematic |
| Sampling switches alone: SNDR of held samples at 29/64 of the sample rate | at least 58 dB | 67.1 dB | ff_hot_lv | 67.1 to 82.6 | schematic |
| Sampling switches alone: SFDR of the same samples | at least 63 dB | 67.3 dB | ff_hot_lv | 67.3 to 84.6 | schematic |
| Sampling switch: droop of a held plate over 750 ns after a 0.54 V step | at most 0.25 LSB | 0.075 LSB | ff_hot_lv | 0.0004 to 0.075 | schematic |
| Sampling switch: smallest reverse bias of a junction on the held plate | at least 0 V | 37.0 mV | ff_hot | 37.0 to 38.8 mV | schematic |
| DAC with its loads: c0's error at the end of the 31 ns low phase | at most 4 units | 0.0029 units | ss_cold | ss_cold, ff_hot_lv | extracted cdac, schematic blocks |
| DAC with its loads: every later step's error at the end of the low phase | at most 0.25 LSB | 0.0077 LSB | ss_cold | ss_cold, ff_hot_lv | extracted cdac, schematic blocks |
| Extracted DAC alone: largest error of a capacitor's step from its share, gain removed | at most 0.5 LSB | 0.227 LSB | ff_hot | 0.157 to 0.227 (tt, ss_cold, ff_hot) | extracted cdac, schematic switch and comparator |

The static row has 1.2 LSB of margin at its worst corners (tt and ff_hot_lv).
Its error is the quantisation of the 16 codes against the endpoint line: the
codes step by 65 or 66 a level and the error repeats with that fraction, with no
bow. The switches' SFDR keeps the held-sample bow within about 0.3 LSB at every
corner.

The drawn cdac passes the KLayout and Magic DRC decks with no error and matches
its schematic in LVS (configuration signoff/cdac.toml, SIGNOFF PASS). It is
128.3 x 102.5 um (13151 um2). Its extraction shows 32 fF from each top plate to
ground and none between top_p and top_n, which the grounded met4 line between
the sides shields.

The comparator's offset itself is not corrected and moves the transfer by up to
about 18 LSB at 3 sigma (13.9 mV sigma over ten draws). Only its change along
the common-mode path must fit the redundancy, and that change is at most
1.43 mV.

The noise row is the .noise figure, 0.345 mV. The bench also prints a hand
estimate, 4kT(2/3) over the pair's gm integrated across the integration window,
which gives 0.353 mV. An earlier form of the estimate used the realised gain
times the integration capacitance for the integrated gm (57 fF against 106 fF)
and read 0.479 mV. That form charged the charge lost to the pair's output
conductance and the latch PMOS to the signal alone, although the noise charge
loses the same share. The .noise band is set by the integration time of
3.05 ns, taken from a 20 mV threshold that the tail node's coupling reaches
about 0.6 ns before the pair conducts. A band from the 2.46 ns that the pair
conducts would give about 0.38 mV, still within the limit.

The rows of the model, its agreement with the transistors, the logic bench, the
reset test and the flow are not built yet and stand in signoff/pending with the
model's tests, the fault that moves a model figure, the logic fault and the
datasheet. Their two stretch rows (model SFDR and logic area) are printed as not
measured. The planted faults that are built are caught: the switch wells left on
vin while holding fail hold_droop (97.8 to 165.9 LSB), and c0's bottom-plate
strap run under the top-plate trunk fails dac_weights at all three corners
(0.51 to 0.74 LSB).

## 3. Use

On a fresh machine of this project's kind, two commands are needed:

```
make signoff     # builds the d_cosim library, the gate netlist and the DAC layout, then runs signoff on every configuration
make test        # the DAC generator check, the Icarus logic testbench and the pytest tests
```

`.ci/run` installs what it uses and runs `make build`, `make test` and
`make signoff`, then prints signoff/pending. `make signoff` runs the two
configurations side by side: signoff/bisalt.toml (kind models, every row on the
transistors) on 6 cores and signoff/cdac.toml (kind analog, DRC, LVS and the
extracted DAC's row) on 2, because the second needs about 8 CPU minutes.

The project needs the `signoff` command, which judges every row against the
locked limits in signoff/bisalt.limits.toml and signoff/cdac.limits.toml. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list.

The targets below are run outside CI, and their results are kept in
doc/design_review.rst.

| Command | What it runs |
|---|---|
| `make crossings` | each block's shortest bench at the nine crossing corners of benches/crossings.toml |
| `python3 scripts/half_tolerance.py BENCH CORNER` | one bench with every tolerance of its deck halved |
| `make cdac-png` | the layout picture doc/cdac_layout.png, with $PYTHON_EXE's klayout module |
| `make gates-test`, `make cosim-smoke` | the logic testbench on the gate netlist, and a short d_cosim run |

## 4. Run time

The clean-clone `.ci/run` of section 2 took 19.7 minutes on 8 cores and 118 CPU
minutes (a second clean-clone run, of commit 3e9badb, gave the same figures in
20.9 minutes), of which the models configuration's rows took 19.3 minutes and the
drawn DAC's checks and fault about 4 minutes beside them. The longest single runs
are the sine bench (70 us of whole circuit, 13.0 minutes), the gate-level power
bench (11.3 minutes) and the eight static runs (5.9 to 7.0 minutes each). The
whole-circuit decks run at reltol 1e-4 with KLU and device bypass, which cut the
static run by 1.6 times against the plain solver with the same codes. Each
bench's `minutes` in signoff/bisalt.toml is at least three times its run in that
whole run.
