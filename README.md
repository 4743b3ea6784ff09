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
| sample_switch | cells/sample_switch.spice | LVT transmission gate (NMOS 8/0.15 um, PMOS 56/0.35 um), wells on vin while tracking and on the rails while holding |
| cdac | cells/cdac.spice | 2 x 256 units of cap_mim_m3_1 2 x 2 um, c0 to c9 of 120, 64, 32, 16, 8, 8, 4, 2, 1, 1 units, inverter drivers on vref, a Vcm gate on c9 |
| comparator | cells/comparator.spice | StrongARM latch with a pfet_01v8_lvt input pair on its own n-well, MIM-loaded integration nodes, NAND SR output latch |
| vcm_gen | cells/vcm_gen.spice | 2 x 150 kOhm res_high_po divider from vref, series PMOS off in power-down, 10 pF MIM decoupling |
| sar_ctrl | rtl/sar_ctrl.sv | BSS sequence, asynchronous power-down and reset with synchronised release, 64-cycle wake-up, gated decision clocks |

cells/cdac.spice is written by cells/gen_cdac.py (`make test` checks that they
agree). cells/bisalt.spice is the top level with the logic in ngspice's d_cosim
(Verilator), and cells/bisalt_gates.spice the same macro with the Yosys gate
netlist of sar_ctrl at transistor level, which the power benches use. In both,
sky130_fd_sc_hd cells at transistor level stand between the logic and every
analog block.

## 2. Results

The table below is the specification table of the whole `signoff run` of
2026-12-24 (the run of `make signoff` from a clean clone). Every transistor figure
is from the schematic with estimated wire loads, since no block is drawn yet.

| Row | Limit | Worst figure | At | Status |
|---|---|---|---|---|
| Transistors, whole circuit: SNDR of a -0.5 dBFS sine, 64 samples at 1 MS/s, noise-free transient | at least 55 dB | 56.563 dB | tt | met on the schematic |
| Transistors, extracted DAC: 16 DC inputs across full scale, largest error from the endpoint line, untrimmed | at most 2 LSB | 2 LSB (all corners 0.93333 to 2) | ff_hot | met on the schematic |
| Transistors, extracted DAC: gain error of the 16 DC inputs, reported | reported | 3.0208 % (all corners 2.0833 to 4.6875) | tt | measured on the schematic (stretch) |
| Transistors: power-down release to the first code within 2 LSB of its settled value | at most 8 us | 5.0654 us (all corners 5.0033 to 5.0654) | tt | met on the schematic |
| Transistors: total power from supply and Vref at 1 MS/s | at most 150 uW | 30.572 uW | tt | met on the schematic |
| Transistors: power-down current from supply and Vref | at most 200 nA | 13.146 nA | tt | met on the schematic (stretch) |
| Transistors: power-down current from supply and Vref | at most 2000 nA | 1379.3 nA | ff_hot | met on the schematic (stretch) |
| Transistors, schematic comparator loaded by the logic: decision time at 0.5 LSB overdrive | at most 20 ns | 8.615 ns | ss_cold | met on the schematic |
| Transistors, comparator: input-referred noise, an estimate from .noise | at most 0.6 mV | 0.34522 mV | ss_hot | met on the schematic |
| Schematic front end: top-plate parasitic Cp, 4% of C at cap-low | at most 77 fF | 46.492 fF (all corners 41.801 to 46.492) | ss_hot | met on the schematic |
| Sampling switch: largest tracking tau over 0 to 1.2 V with the array, Cp and the 100 Ohm source | at most 25 ns | 1.2706 ns (all corners 0.54594 to 1.2706) | ss_cold | met on the schematic |
| Sampling switch: variation of tau over 0 to 1.2 V, the source of tracking distortion | at most 1.5 ns | 0.65719 ns | ss_cold | met on the schematic |
| Sampling switches alone: SNDR of the held samples of a -0.5 dBFS sine at 29/64 of the sample rate | at least 58 dB | 63.488 dB | ss_cold | met on the schematic |
| Sampling switch: droop of a held top plate over 750 ns after a 0.54 V DAC step | at most 0.25 LSB | 0.043162 LSB (all corners 0.0026496 to 0.043162) | ff_hot | met on the schematic |
| Comparator: 16 LSB decision at the 0.88 V common mode of d1, within the 31 ns high phase less the bridge delays | at most 25 ns | 10.852 ns | ss_cold | met on the schematic |

The static row is met exactly at its limit at ff_hot (2 LSB). The DAC in that
row is still the schematic one, not the extracted layout the specification asks
for. The rows of the model, its agreement with the transistors, the logic bench,
the reset test and the flow are not built yet and stand in signoff/pending with
every other open item; their two stretch rows (model SFDR and logic area) are
printed as not measured.

## 3. Use

On a fresh machine of this project's kind, two commands are needed:

```
make signoff     # builds the d_cosim library and the gate netlist, then runs signoff on every configuration
make test        # the DAC generator check, the Icarus logic testbench and the pytest tests
```

`.ci/run` installs what it uses and runs `make build`, `make test` and
`make signoff`, then prints signoff/pending.

The project needs the `signoff` command, which judges every row against the
locked limits in signoff/bisalt.limits.toml. Its last line is the verdict, and
only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed
is on the pending list.

## 4. Run time

The whole `signoff run` took 56 CPU minutes and 15 minutes on 8 cores. signoff
runs benches and corners side by side. The longest single run is the sine bench
(70 us of whole circuit, 15 minutes with the other benches beside it), followed
by the gate-level power bench (12 minutes). Each bench's `minutes` in
signoff/bisalt.toml is at least three times the run seen here. They were set from
these whole runs, not from 2 us slices, because the first 4.6 us of every
whole-circuit bench is the wake-up count and a slice of it would not time a
conversion.
