..
   ------------------------------------------------------------
   datasheet.rst  bisalt 10-bit SAR ADC macro datasheet
   ------------------------------------------------------------

bisalt: 10-bit 1 MS/s differential SAR ADC on SKY130
====================================================

1. Description
--------------

bisalt is a 10-bit, 1 MS/s differential successive-approximation ADC hard macro
for sensor readout on SKY130. The input is sampled on the top plates of two
binary MIM capacitor arrays and converted by bidirectional single-side (BSS)
switching. The first decision moves the MSB capacitor of the lower side from
ground to Vref, every later decision moves one capacitor of the higher side from
Vref to ground, and the LSB capacitor moves to Vcm for one extra decision. The
comparator's common mode ends about 36 mV below Vcm, because c0 (120 units) is
15.5 units short of the later moves on the other side. The capacitor c5 repeats c4 and gives
redundancy to the decisions d0 to d4, whose errors from DAC settling and from the
comparator's offset change along the common-mode path the later decisions
correct. The code is offset binary with the weights 480, 256,
128, 64, 32, 32, 16, 8, 4, 2 and 1 of the eleven decisions.

The macro runs from one supply of 1.5 to 1.98 V and a 1.2 V reference, takes a
2.4 Vpp differential input about Vref/2, and draws about 55 uW at 1 MS/s. A
power-down pin acts at once, also with the clock stopped, and the first code
after release follows about 5.1 us later.

2. Block diagram
----------------

The macro is built from the blocks below.

::

    vinp --[sample_switch]--+-- top_p -----------+
                            |   cdac (2 x 256 u)  +--[comparator]-- outp/outn --+
    vinn --[sample_switch]--+-- top_n -----------+        ^ clkc               |
                                ^ cp[9:0] cn[9:0]  ^ vcm   |                    v
    vref -----------------------------------[vcm_gen]<-- vcm_en <-------- [sar_ctrl] <-- clk rst_n pd
                                                                               +--> code[9:0] valid

The blocks are listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Block
     - Design
   * - sample_switch
     - LVT transmission gate with switched wells (NMOS 20/0.15 um with about 550 Ohm of res_high_po in its leg, PMOS 14/0.35 um), opened NMOS first, a 1 x 2 um MIM from sw_b that lifts a plate held at 0 V above ground; drawn
   * - cdac
     - 2 x 256 units of cap_mim_m3_1 2 x 2 um, c0 to c9 of 120, 64, 32, 16, 8, 8, 4, 2, 1 and 1 units, inverter drivers on vref, an LVT NMOS Vcm gate on c9; drawn, each side its own common-centroid array inside grounded dummies, both top plates leaving at the centre of the lower edge
   * - comparator
     - StrongARM latch with a pfet_01v8_lvt input pair (4/0.35 um a side in four fingers) on its own n-well and a NAND SR output latch; drawn, the pair as a two-row cross-quad with dummies and the two sides mirrored about clkb
   * - vcm_gen
     - 2 x 299 kOhm res_high_po divider from vref with a series PMOS, off in power-down, and 2 pF of MIM decoupling; drawn, each arm 14 segments interleaved with the other's between two dummies
   * - bisalt_core
     - both switches, cdac, comparator, vcm_gen and the kit cells between them and the logic, assembled from the drawn blocks with shielded top-plate routes
   * - sar_ctrl
     - synthesised control logic on sky130_fd_sc_hd: BSS sequence, clock-gated decision registers, asynchronous clear with synchronised release, 64-cycle wake-up

The analog core is shown below. It is 151.8 x 177.9 um (27007 um2). The kit
cells stand in a row along the lower edge, which faces the logic, and every
digital pin of the core is on that edge. The comparator sits below the DAC's
centre, between the two sampling switches, and vcm_gen above the DAC. The
analog pins (vinp, vinn, vref, vcm) are on the upper edge. Fill is blocked on
met5 over the DAC, the top-plate routes, the comparator and the switches, and
is not yet blocked on met4 (section 8).

.. image:: bisalt_core_layout.png

The drawn DAC is shown below. It is 132.0 x 102.5 um. Every unit sees the same
wiring within 4 aF, and each top plate has 23.5 fF to ground.

.. image:: cdac_layout.png

The drawn comparator is shown below. It is 18.8 x 34.9 um. Its inputs leave at
the upper edge, which will face the DAC, and its outputs and clock at the lower
edge, which will face the logic.

.. image:: comparator_layout.png

The drawn sampling switch is shown below. It is 22.7 x 16.2 um. The NMOS and its
res_high_po leg sit in their own p-well (bn) over a deep n-well whose ring is on
vdd, and the PMOS sits in its own n-well (bp).

.. image:: sample_switch_layout.png

The drawn Vcm generator is shown below. It is 78.4 x 26.4 um. Its arms extract
at 299 kOhm at tt, 325 kOhm at ss_cold and 272 kOhm at ff_hot.

.. image:: vcm_gen_layout.png

The capacitance-only extraction holds the switched wells as capacitors only.
The p-well gives 10.4 fF from bn to vdd, of which 9.5 fF is its 79 um2 over the
deep n-well, and the n-well gives 6.0 fF from bp to vss, of which 4.4 fF is its
37 um2 over the substrate. The deep n-well and its ring add 20.3 fF between vdd
and vss. Magic writes no diode for these junctions, so their voltage dependence
and leakage are not simulated. None of them can be forward-biased over the input
range, because bn stays at or below 1.2 V against a deep n-well of at least
1.5 V and bp at or above 0 V over the substrate, and their leakage flows between
the supplies and the well ties, not into the held plate. The source and drain
junctions of every transistor, those on vout included, are simulated by the
kit's models from the drawn areas and perimeters. The finger stripes couple the
input onto the held plate by 6.2 fF, about 0.3 % of the plate.

3. Pins
-------

The macro's pins are given in the table below. Digital pins swing between vss
and vdd.

.. list-table::
   :header-rows: 1
   :widths: 14 14 72

   * - Pin
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.5 to 1.98 V, ground
   * - vref
     - analog in
     - 1.2 V reference for the DAC drivers and the Vcm divider
   * - vinp, vinn
     - analog in
     - differential input, 0 to 1.2 V on each pin, common mode Vref/2; the gain is 2.4 to 3.5 % above one, so codes 0 and 1023 are reached at about -1.16 and +1.16 V differential (1.157 V at 3.5 %, 1.170 V at 2.4 %), before the comparator's offset
   * - vcm
     - analog out
     - Vref/2 from about 150 kOhm with 2 pF, for the input driver's common mode, no DC load; it steps up by about 10 mV when c9 moves in each conversion and settles back with a 0.3 us time constant
   * - clk
     - in
     - 16 MHz conversion clock
   * - rst_n
     - in
     - reset, active low, asynchronous assertion
   * - pd
     - in
     - power-down, active high, asynchronous assertion
   * - code[9:0]
     - out
     - offset binary code, 512 at zero input
   * - valid
     - out
     - high for one clock cycle when a new code is registered, once a conversion

4. Operating conditions
-----------------------

The macro is specified over the conditions below.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - Condition
     - Value
     - Note
   * - Supply vdd
     - 1.5 to 1.98 V
     -
   * - Temperature
     - 0 to 85 C
     -
   * - Reference vref
     - 1.2 V
     - from a source of 50 Ohm or less
   * - Input source impedance
     - 100 Ohm
     - each pin, as in every bench
   * - Clock
     - 16 MHz, 50 % duty cycle
     - 1 ns edges
   * - Clock in power-down
     - stopped, high or low
     - pd and rst_n act without a clock edge

vref must never exceed vdd: apply vdd first, or both together, because the DAC
drivers' PMOS junctions conduct from vref into vdd while vdd is below it.

The power-down figures are taken with the clock stopped before pd rises, as the
chip stops it in sleep. With pd high, vcm_en is low, the divider is off, the
sampling switches are open, the DAC is held at its start state and the
conversion registers are clock-gated.

5. Timing
---------

A conversion takes 16 cycles of clk, as below.

.. list-table::
   :header-rows: 1
   :widths: 16 84

   * - Cycles
     - Action
   * - 0 to 3
     - sample high: the top plates track the input and the bottom plates return to their start state; the switches open on the falling edge in cycle 3
   * - 4 to 14
     - decisions d0 to d10: the comparator evaluates while clk is high, the decision is registered and its capacitor moves on the falling edge, and the DAC settles while clk is low
   * - 15
     - code registered, valid high for this cycle

The code holds from the rising edge that raises valid until the same edge of the
next conversion. After pd falls or rst_n rises, two clock edges release vcm_en,
and the first sample starts 64 cycles later, so the first code is registered
about 66 cycles plus one conversion after release. The transistors settle to
within 2 LSB by that first code at every corner (5.061 us at most, released
between clock edges), and Vcm is within 4.9 mV of its settled value at the end
of the first sample, 4.34 us after release.

The control logic is timed after routing at 16 MHz, at ss_100C_1v40 with the
maximum RC extraction and at ff_n40C_1v95 with the minimum, one corner at a
time, with a 5 % derate early and late on cell and net delays and a clock
uncertainty of 0.25 ns for setup and 0.05 ns for hold. Each clock gate's AND
output carries its own generated clock, and clkc is timed at its pin as a clock
forwarded to the comparator. The budgets at the macro's inner pins are given
below (flow/constraint.sdc).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - Path
     - Budget
   * - outp, outn from the comparator
     - arrive at most 20 ns after the rising edge of clkc, the decision time of the specification at 0.5 LSB, registered on the falling edge
   * - cp[9:0], cn[9:0], sample to the core
     - at the core 25 ns before the next comparator edge, which leaves 6.25 ns after the falling edge, and not changed before the comparator's own edge
   * - code[9:0], valid, vcm_en
     - 20 ns for the chip's route and setup, 0.5 ns of hold and skew
   * - rst_n, pd
     - asynchronous assertion, release within half a cycle at every register

The DAC settling bench moves every capacitor 6.25 ns after the falling edge,
the latest the budget allows. At ss_cold c0 settles within 0.008 units (limit
4) and the later steps within 0.042 LSB (limit 0.25). The routed logic meets every
budget with 1.575 ns of setup slack at the slow corner and 0.157 ns of hold
slack at the fast one.

6. Specification
----------------

Each row of the specification is given below with its worst figure over its
corners, where it occurs and what it was simulated on. The whole-circuit rows
simulate the capacitance-only extraction of the assembled core, which holds
every drawn block and the routes between them, with the conversion logic in
d_cosim or, for power, as its Yosys gate netlist of kit cells extracted from
their layouts with an estimated wire load on each net. signoff marks them "on
the schematic", because the macro with the routed logic is not drawn yet. The
block rows run on their own block's extraction. The model rows run the Python
model of bisalt/model.py with parameters from block simulations of the same
netlists at the row's corner. The last column names the run that made each
figure.

.. include:: datasheet_table.rst

The comparator's offset is not corrected and moves the transfer by up to about
12 LSB at 3 sigma (9.4 mV sigma over ten draws of the kit's mismatch on the
drawn cell). Only its change along the common-mode path must fit the
redundancy.

7. Characteristic curves
------------------------

The curves below are drawn by ``scripts/datasheet_plots.py`` from the same run.
The static transfer and its error from the endpoint line at each corner, on the
transistors, are shown first.

.. image:: static_transfer.png

The spectrum of 64 codes of the transistor sine at tt is shown below.

.. image:: sine_spectrum_tt.png

The model's DNL and INL at ss_cold, noise-free, from a ramp of 64 inputs a LSB,
are shown below.

.. image:: model_linearity.png

The worst INL of each model draw in the Monte Carlo at ss_cold is shown below
for each of the three draws of the kit's mismatch.

.. image:: model_mc_yield.png

8. Not yet met
--------------

The model's SFDR at ss_cold, a stretch row of at least 70 dB, is 68.2 dB. The
tracking of the sampling switches limits it: with a zero tracking tau the
noise-free model reaches 80.8 dB (``scripts/sfdr_contributions.py`` on the
parameters of the run above), and the drawn switches alone give 69.6 dB SFDR in
the switch_track bench at that corner. A bootstrapped switch would remove most
of the variation of tau over the swing. Every binding row is met.

Chip fill on met4 over the DAC and the top-plate routes is not blocked. Magic
reads the kit's met4 fill-block layer back as obstruction paint, which removes
the fringe of every met4 edge beside it from the extraction (core_cp fell from
63.5 to 41.8 fF at tt with it), so the core carries the block on met5 only.
