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
2026-12-25, the run of `.ci/run` on a clean clone of commit RUNCOMMIT, with every
row of signoff/bisalt.toml and signoff/cdac.toml. It is written from that run by
`scripts/datasheet_table.py`, which also writes the datasheet's table. Every
whole-circuit figure simulates the capacitance-only extraction of the drawn cdac
with the other blocks as schematics, which signoff labels "on the schematic"
because not every block is drawn. The model rows run the Python model with
parameters from block simulations of the same netlists at the row's corner. The
last column says what each figure was simulated on. The datasheet,
doc/datasheet.rst, gives the pins, operating conditions, timing and curves.

<!-- results table, written by scripts/datasheet_table.py -->
<!-- end of results table -->

The static row has 1.2 LSB of margin at its worst corners. Its error is the
quantisation of the 16 codes against the endpoint line: the codes step by 65 or
66 a level and the error repeats with that fraction, with no bow.

The drawn cdac passes the KLayout and Magic DRC decks with no error and matches
its schematic in LVS (signoff/cdac.toml). It is 128.3 x 102.5 um (13151 um2).
Its extraction shows 32 fF from each top plate to ground and none between top_p
and top_n, which the grounded met4 line between the sides shields.

The comparator's offset is not corrected and moves the transfer by up to about
18 LSB at 3 sigma (13.9 mV sigma over ten draws). Only its change along the
common-mode path must fit the redundancy.

The noise row is the .noise figure. The bench also prints a hand estimate,
4kT(2/3) over the pair's gm integrated across the integration window, which
agrees within 3 %.

The model's SFDR, a stretch row, is not met (section 3). Every planted fault is
caught, as the faults section of the run shows: the switch wells left on vin
while holding fail hold_droop, c0's bottom-plate strap under the top-plate trunk
fails dac_weights, c5 typed one unit short in the capacitor table fails
model_sndr, and the redundant weight given to d6 fails logic_bench.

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
| benches/mismatch_banks.sp | model_mc only: 64 unit capacitors and 8 comparators, each its own instance, for the unit sigma and the offset's spread and change from 0.60 to 0.88 V in one kit draw |

The model bench converts a -0.5 dBFS sine of 1857 cycles in 4096 samples, the
coherent frequency nearest 29/64 of the sample rate, with comparator noise from
a fixed seed, and a noise-free ramp of 64 inputs a LSB for DNL and INL. The
Monte Carlo bench draws every capacitor's units and the comparator's offset line
1000 times about each kit draw, and judges each draw from a ramp of 64 inputs a
LSB. The agreement bench runs the static deck on the transistors and the model,
noise-free, at the same 16 DC inputs. The SNDR, DNL, INL and code record code in
bisalt/measure.py has its own tests (tests/test_model.py, with records in
tests/cases written by tests/cases/make_cases.py).

MODELNOTES

## 4. Logic

rtl/sar_ctrl.sv is checked by two Icarus benches and the stock OpenROAD flow.

| Check | What it does |
|---|---|
| logic_bench (benches/sar_ctrl_tb.sv, `python3 -m bisalt.logic bench`) | converts 96 held inputs from the model's vector file, across and beyond full scale and near zero, with the model's ideal steps as the comparator, and checks every code and the protocol; pd and rst_n are asserted in every cycle of a conversion and of the wake-up, with clk running and stopped high and low |
| logic_reset (benches/sar_ctrl_reset_tb.sv, `python3 -m bisalt.logic reset`) | counts X or Z on the outputs after reset or power-down from power-up, from every cycle of wake-up and conversion and from deposited register states, on the RTL and the gate netlist |
| flow (flow/run.sh) | the stock ORFS flow of sar_ctrl on sky130hd through routing with the slow and fast Liberty and a 5 % derate, then each corner alone in OpenSTA |

FLOWNOTES


## 5. Use

On a fresh machine of this project's kind, two commands are needed:

```
make signoff     # builds the d_cosim library, the gate netlist and the DAC layout, then runs signoff on every configuration
make test        # the DAC generator check, the logic bench on the RTL and the pytest tests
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
| `make gates-test`, `make reset-test`, `make cosim-smoke` | the logic bench on the gate netlist, the reset test, and a short d_cosim run |
| `make datasheet-plots`, `python3 scripts/datasheet_table.py LABEL` | the datasheet's curves and the specification tables of the datasheet and this README, from a whole signoff run in build/signoff |

## 6. Run time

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
