..
   ------------------------------------------------------------
   failures.rst  design failures met, with cause and fix
   ------------------------------------------------------------

Design failures
===============

Each failure below was met in a simulation of the first cut. The figures are
from the schematic, run with ``signoff sim signoff/bisalt.toml BENCH --corner C``
unless another run is named.

1. Vcm generator
----------------

1.1 Vcm settled at 0.42 V
   The series PMOS had its n-well on vdd. With 0.6 V of body bias it stayed near
   threshold and dropped 0.36 V at 2.6 uA, so vcm settled at 0.42 V instead of
   0.6 V (wakeup bench at tt). The n-well now sits on vref, the switch's own
   source, and the device is 4/0.15 um. A stand-alone run of the divider at tt
   then gave 0.593 V after 4 us and 0.597 V after 8 us.

2. Sampling switch
------------------

2.1 Bodies tied to vin forward-bias the held top plate
   With the n-well at vinn, a top plate lifted 0.54 V by c0 forward-biases the
   PMOS drain junction for the whole conversion, and the lost charge cannot be
   recovered by redundancy. The wells now follow vin only while tracking and go
   to vdd and vss while the switch is off. The switch_hold bench at ff_hot shows
   a droop of 0.043 LSB and a smallest reverse bias of 48 mV on vout.

2.2 Bodies on the rails leave a large tau variation
   With both bodies on the rails, the body effect in mid-range gave a tau
   variation of about 5.8 ns at ss_cold for an 8/16 um gate. Keeping it within
   1.5 ns would have needed about 106 fF on vout. Switched wells fix this.

2.3 LVT PMOS at 0.15 um has no model
   The kit's pfet_01v8_lvt is binned from 0.35 um, so that length is used.

2.4 Transient stopped with a time step too small
   A well tied to vin by a single device was lifted above vin by the gate edges,
   so each well is tied by a transmission gate. The run still stopped with the
   kit's well diodes (p-well to deep n-well, n-well to substrate) in the cell,
   under every solver setting tried, so these diodes are left out. The well
   junction capacitances are therefore not modelled; they load only the well nodes.

2.5 Charge-injection dummies made Cp depend on the held voltage
   A dummy is on while the switch holds. The half-size PMOS dummy's channel made
   the switch's load on vout vary from 22.6 to 69.9 fF over 0 to 1.16 V at tt.
   The dummies were removed. The load is now 17.7 to 20.4 fF at tt, and the
   switch_track SNDR at ss_cold did not drop (59.7 dB with dummies, 59.8 dB
   without, at the first-cut widths).

2.6 Tracking distortion at ss_cold
   The first cut (NMOS 4 um, PMOS 28 um) had a tau variation of 1.41 ns and a
   track SNDR of 59.7 dB at ss_cold. Both widths were doubled, which gives
   0.66 ns and 63.5 dB, with the load on vout still at 19.3 to 23.4 fF.

2.7 Held-sample bow of the wide LVT PMOS
   The 56/0.35 um LVT PMOS carried about 165 fF of gate, whose channel charge
   reaches vout only above its threshold, inside the swing. The switches alone
   gave 52.1 dB SFDR at ff_hot_lv, and the whole circuit read 1.8 LSB on the
   static row there. The PMOS is now 14 um, a quarter of its width, so the SFDR is
   at least 67.3 dB at every corner (section 3 of the design review table).

2.8 Standard-Vt PMOS left a gap in the swing
   A pfet_01v8 at 0.15 um has 5.4 times less channel charge per conductance, but
   its threshold is near 0.92 V at ss_cold, while the LVT NMOS cuts off near
   0.85 V at 1.5 V. With 24 um it gave 50.4 dB and a tau variation of 7.7 ns at
   ss_cold. Closing the gap took more gate area than the first cut, so the PMOS
   stays LVT.

2.9 Small PMOS alone raised the tau variation
   The 14 um PMOS with the 8 um NMOS gave a tau variation of 2.7 ns at ss_cold
   (limit 1.5 ns). The NMOS is now 20 um with about 550 Ohm of res_high_po in its
   leg, which flattens tau over vin (1.08 ns at ss_cold) and halves the bow at the
   fast corners. At about 700 Ohm the variation reached 1.56 ns at ff, 1.98 V and
   cap-high, where the resistor sets the lower part of the swing, so it is 1.2 um
   long.

2.10 Core drivers opened the PMOS first
   In the core, buf_4 and inv_4 drove sw and sw_b from sample side by side, and
   the inverter opened the PMOS one stage before the NMOS. That gave a bow of
   0.29 LSB at ff_hot against 0.19 LSB with the benches' chain. The core now
   takes sw_b from sw through inv_4, as the benches do.

3. Comparator
-------------

3.1 Integration too short
   The first cut (tail 2/0.15 um, no integration capacitor) integrated for about
   0.15 ns with a gain near 1.5. A narrow tail (0.42/0.6 um) limits the current
   and a 2 x 2 um MIM loads each integration node.

3.2 Wide tail raised the noise
   A wide tail (4/0.15 um) put the pair in strong inversion and gave 0.54 mV at
   ss_hot. The narrow tail gives 0.345 mV, and the 16 LSB case at 0.88 V still
   resolves in 10.9 ns at ss_cold, so the wide tail of the plan was not kept.

3.3 Decision bench saw no output edge
   The output SR latch powered up in the state of the expected decision. Each
   case now starts the latch in the opposite state by an initial condition.

3.4 Noise operating point did not hold
   Nodes held through 1 kH inductors drifted in ngspice's operating point. 1 H
   holds them and is still open across the noise band.

3.5 Noise hand estimate 39% above .noise
   The estimate took the pair's integrated gm as the realised gain times the
   integration capacitance, about 57 fF against 106 fF. The pair's output
   conductance and the latch PMOS take part of the differential charge before the
   window closes, but they take the same share of the noise charge, so the loss
   belongs to neither side. The estimate now integrates gm over the transient and
   gives 0.353 mV against 0.345 mV from .noise at ss_hot.

3.6 Noise operating point fell back silently
   At reltol 1e-5 the matrix went singular on the copy's floating plates, and
   ngspice's transient fallback left the held nodes 46 mV apart, which the bench
   refused. At the default tolerance the same fallback had been taken silently,
   and the integration capacitance (15.3 fF against 16.0 fF) came from it. The
   plates now see 1 TOhm to 0.6 V, which moves them by less than 1 nV in 40 ns.

4. Conversion logic
-------------------

4.1 A 34-bit d_cosim output vector was misread
   The d_cosim glue tests output bits with an int shift, so bits 31 and up read
   wrong (valid showed cp1). The wrapper now has two 17-bit output halves, and
   ``make cosim`` checks their order in the generated header.

4.2 Clock-gate clear lost in synthesis
   Yosys merged the asynchronous clear of the gate's latch into a plain latch.
   The gate instantiates dlrtn_1 and and2_1 under SYNTHESIS, with the
   behavioural form for simulators.

4.3 The d_cosim logic was never cleared
   A reset held low from time zero gives Verilator no clear edge, so its
   registers kept their start values and valid stayed high. The benches now
   pulse the reset low at 20 ns.

4.4 The gate-level cycle counter raced on the pin clock edge
   In the gate-level top the flops took the pin clock straight, with its 1 ns
   edges through 50 Ohm. During the slow edge both latches of a dfrtp are partly
   open: the counter's bit 0 once failed to toggle and once toggled on a falling
   edge, so one conversion took 15 cycles and the next 17. The power bench showed
   it as a conversion time of 1.0625 us. The gate-level top now buffers clk,
   rst_n and pd with kit cells as the d_cosim top does, as clock tree synthesis
   would; the power bench at tt then reads 1.000 us (0.99995, schematic).

4.5 Gate-level logic without junctions or wire loads
   The gate netlist took its cells from the kit's sky130_fd_sc_hd.spice, whose
   transistors carry no drain or source areas, and its nets carried no wire.
   The power bench at tt read 32.78 uW (26.09 uW from vdd), and its first valid
   came 69 rising clock edges after release, 4.26 us, against the RTL's 81,
   which the bench did not check. At half the deck's tolerances the same
   netlist counted 88 edges, and alone, without the core, at reltol 1e-4 it
   counted 81, so the miscount was numerical error on nodes without
   capacitance rather than a race in the logic. The cells are now extracted by
   Magic from the kit's layouts, and each net carries the wire load of a fit
   to the routed logic (580 fF in all). The bench then reads 55.27 uW
   (46.99 uW from vdd) and 81 edges, also at half its tolerances, and the rows
   power_loaded and power_wake_edges judge both. The runs are ``signoff sim``
   of the new deck on the extracted core, those of the earlier netlist in a
   scratch copy, and a plain ngspice deck for the logic alone. vref's share
   rose from 6.69 to 8.28 uW. Its cause was not isolated: with the designed
   wake-up the two conversions of the averaging window come 0.25 us earlier
   and take other samples of the sine.

5. Capacitor DAC layout
-----------------------

5.1 Generator cells placed off their origin
   Magic's getcell places a cell by its lower-left corner, so the driver
   transistors landed 0.8 to 1 um away from their wires and met1 spacing failed.
   The layout script now places each device about its origin.

5.2 Tap contacts off the guard rings
   Widths of 1 and 3 um were halved in Tcl integer arithmetic, which put the tap
   contacts beside the guard rings. They are divided by 2.0.

5.3 Unused gate pads below the met1 minimum area
   The generator's gate pads that carry no wire failed the met1 area rule. They
   are lengthened.

5.4 The strap fault was not caught
   The first planted fault, a 0.95 um met2 strap of c0 under the top-plate trunk
   inside the dummy ring, added only 0.84 fF from bp0 to top_p (about 0.1 LSB),
   and met3 cannot run there, 1.34 um being the spacing from a MIM plate. The
   trunks now leave the ring at its lower edge on 2 um of met4 and carry the
   top_p and top_n pins there, beside the control inputs. The fault routes c0's
   strap as met3 under that exit as well, which adds 7.4 fF and is caught at every
   corner of dac_weights (0.50 to 0.74 LSB against 0.19 to 0.26 LSB clean).

6. Benches
----------

6.1 Parameters in control blocks
   {vdd} is not substituted inside .control, so power figures failed. The power
   bench computes them by .meas lines in the netlist, and the sine bench, which
   must measure inside its control section (6.5), multiplies by the measured
   supply and reference node voltages.

6.2 Noise operating point needs ngspice's fallback
   The held evaluation point of the noise bench does not converge by gmin or
   source stepping, and ngspice finds it by its transient fallback. The bench
   refuses the point unless the held nodes agree within 2 mV, both pair currents
   are on and agree within 1%, so the figure rests on a checked point. Since the
   plates were given 1 TOhm to 0.6 V (3.6), the point converges directly, and the
   check stays.

6.3 Switch leakage read as DAC settling
   The settling bench first took each step's settled value 8 cycles after the
   move. At ff_hot_lv the held plates drift by about 44 uV a cycle through the
   switches' off leakage, so c8 read 0.147 LSB and c9's step came out 1.90 mV
   against 2.34 mV. The settled value is now the line through the readings 4 and
   8 cycles after the move, taken back to the end of the low phase, and the run
   fails if the reading at 6 cycles bends from that line by more than 0.01 LSB.

6.4 Whole-circuit decks at the default tolerance
   static, sine and wakeup set no tolerance and ran at reltol 1e-3. Two
   conversions of one DC level differed by up to 2 codes at ff_hot_lv, and the
   static row read 3.67 LSB there against 1.8 LSB at 1e-4. Every whole-circuit
   deck now sets reltol 1e-4, and a run at 5e-5 gives the same codes (section 3
   of the design review table). The static bench prints repeat_lsb, the spread of
   the conversions of one level.

   With the final switch and the extracted DAC, one static level at tt still
   converted as 872 and then 871 at reltol 1e-4 with the plain solver, while
   5e-5 gave 872 twice. The comparator's input before that decision was
   0.27 mV (0.11 LSB). With KLU and device bypass at 1e-4 every code equals the run at
   5e-5, and the run is 1.6 times shorter, so the whole-circuit decks use them.

6.5 The sine deck was simulated twice
   In batch mode a deck with .meas lines and a control section that calls run is
   simulated by both. sine.sp now measures inside its control section, so it
   runs once (13.0 minutes at tt in the clean-clone run of 2026-12-25).

7. Model
--------

7.1 Near-missing codes counted as missing
   The first Monte Carlo read each draw from a ramp of 8 inputs a LSB, so a code
   narrower than 1/8 LSB could get no input. On the first kit draw at ss_cold,
   17 of 1000 draws showed a missing code at 272 or 752 and the yield read
   98.3 %. Read again at 128 inputs a LSB, the narrowest of those codes was
   0.05 LSB wide (DNL -0.95) and none was missing. A draw is now read at 64
   inputs a LSB, so a code counts as missing only when it is narrower than
   1/64 LSB, and the same kit draw gives 100 %.

7.2 Ramp short of the end codes
   The ramp overranged full scale by 4 LSB at each end, and a draw whose offset
   exceeded that never reached code 0 or 1023, which the linearity code rejects.
   The ramp now overranges by 4 LSB beyond the largest offset of the draw.

7.3 Mismatch bank too slow
   A bank of 16 comparators bisected over 14 steps at two common modes took
   about 25 s a transient, 12 minutes a kit draw. The bank now has 8
   comparators, starts its clock edge at 3 ns, and bisects 8 steps at each common
   mode, the second in a 12.8 mV window about the first result, which leaves
   0.5 mV at 0.60 V and 0.05 mV for the change to 0.88 V in 16 transients
   (about 50 s at ss_cold).

7.4 Lost control values in ngspice
   A vector made with let disappears behind the plot of the next tran, so a flag
   set before the overdrive loop of the common-mode bench was gone inside it,
   and repeat takes its count when the loop is read, not from a variable set
   inside the loop. Such flags are now variables, the search state of the banks
   lives in the constants plot, and every repeat count is a number.

7.5 Held-sample levels on the rails
   The front-end deck of the model first held its inputs at 0 and 1.2 V. With
   the kit's mismatch at half the tolerances, the run stopped at the opening of
   the 1.2 V level with a time step too small on c9's control. The thirteen
   levels now run from 0.03 to 1.17 V, which still span the sine (0.033 to
   1.167 V) and the static inputs (0.0375 to 1.1625 V).

8. Logic flow
-------------

8.1 Clock-gate AND cells without supplies
   The clock gates' cells were marked dont_touch before the power grid, and
   global_connect skips such instances (ODB-0383), so the three AND gates ended
   with VPWR and VGND on no net while the router reported no violation. They are
   now marked after the grid is built (flow/post_pdn.tcl), and the flow's judge
   counts supply pins on no net.

8.2 Clock-gate cells blocking placement and the tree
   A dont_touch latch stopped timing-driven placement from buffering the clear
   net (RSZ-3006), and CTS could not move the AND gates' clock pins (ODB-0370).
   The latches are held from the tree onwards, and the AND gates are released for
   CTS and held again after it.

8.3 Forwarded clkc and the gating checks
   A generated clock on the clkc port overlapped the gate's clock and stopped the
   tree builder (CTS-0114), so it is created once the tree exists. With generated
   clocks on the AND outputs OpenSTA no longer infers gating checks, so each
   latched enable has its own set_data_check against clk at its AND gate.

8.4 Hold over-repair
   The flow's two-corner session mixes the generated clocks' latencies and
   inserted a 1.72 ns delay cell on the sample path, which costs setup slack at
   the slow corner but no failure. The judge times each corner in its own session.

9. Hard macro
-------------

9.1 Transitions taken at the first crossing
   The first transition search placed each code's transition at the first
   input that reached it. The model's noise-free ramp at ss_cold falls back 16
   times, where the redundancy corrects d0 to d4, so the search stopped on the
   model before any circuit ran. Code widths are now read by code density, as
   the model's linearity is, and a test holds a ramp that crosses a code twice.

9.2 Harmonic of an error record
   The conversion's share of the sine's third harmonic was first read at the
   harmonic of the error record's own largest bin, which is not the signal's,
   and gave 0.10 LSB instead of 0.15 LSB at ff_hot_lv. The signal's bin is now
   passed in, and a test holds an error record whose largest bin lies elsewhere.

9.3 Plate held at 0 V below ground
   Holding a 0 V input, the NMOS opened first and its channel charge left the
   plate 2.9 mV below ground at ff_hot, where the PMOS had no channel to pull it
   back, so the NMOS drain was forward-biased. A 1 x 2 um MIM from sw_b to vout
   now lifts the plate by 2.9 to 3.8 mV as sw_b rises, the same on both sides.
   2 x 2 and 1.5 x 2 um also met the row but cost 4 to 7 fF more Cp.

9.4 Schematic fault on a drawn cell
   The planted wells-on-vin fault patched the switch's schematic. Once the
   whole-circuit benches simulated the extraction, the patch changed nothing
   and hold_droop read its clean figure. The fault now patches the layout script
   and the fault entry rebuilds the GDS.

9.5 Fill block read back as obstruction
   Magic's fillblock paint is ignored until the type is unlocked, and once
   written it is read back into Magic for the extraction as obstruction paint
   between the wires, which shields them from the substrate. The switch's wiring
   capacitance fell from 70.6 to 46.7 fF, the comparator's C(dp) from 8.6 to
   2.7 fF, and Magic's DRC reported via2 errors. No leaf carries it.

9.6 Crossed latch nodes
   xp and xn cross on the centre line, so they cannot be exact mirror images.
   The offset at ff_hot moved by about 11 mV for each fF of imbalance between
   them. Each node runs half its length at each height, and xn's met4 via pads
   are trimmed so that the two differ by 0.01 fF.

9.7 Larger input pair beyond the Cp budget
   Four times the pair's area took the offset sigma at ss_cold from 13.9 to
   7.0 mV, and with the schematic switch Cp was 69.6 fF. With the drawn switch
   as well, frontend_cp read 85.0 fF at ss_cold against 77 fF. The pair is back
   to its first area (4 um a side, now in one-micron fingers), the latch PMOS
   stay four times wider, and Cp is 72.4 fF. The one-micron fingers brought the
   drain tracks next to the gate pads: the first redraw shorted inp to inn and
   the next broke metal spacing, until the tracks were set below the pads by
   the via pads' own size.

9.8 Offset search caught mid-decision
   With the smaller pair one kit draw at ss_cold left the latch still
   regenerating at 40 ns when the bisection came within microvolts of its
   offset at 0.88 V, and the bench stopped as undecided. An undecided output
   within 1 mV of the offset now ends the search at that input; a wider window
   still fails.

9.9 Divider sized for settling alone
   2 x 500 kOhm with 2.5 pF settles in time, but c9 takes about 16 fC from vcm
   each conversion, and that charge lifts the settled level in proportion to the
   arms' resistance, which the first sample has not yet seen. The Vcm row read
   8.8 mV at ss_hot against 6 mV. The divider is 2 x 300 kOhm with 2 pF.

9.10 Static steps during a conversion
   The static staircase stepped at whole microseconds, in the middle of a
   conversion. With the schematic switch nothing reached the held plate, but
   the drawn switch couples 6.2 fF of input onto it, and the second conversion
   of several levels came out 1 LSB high, which put static_repeat at its limit.
   The steps now fall in a sampling phase. At ss_cold one code still moved by
   1 LSB between reltol 1e-4 and half of it, so the static deck now runs at
   5e-5, which a run at 2.5e-5 leaves unchanged.

9.11 Noise replica left at the old pair's size
   The noise bench takes the pair's gm from a replica of one input device,
   sized by hand. When the pair went back to 4 um, the replica stayed at 16 um,
   and the hand estimate read 0.45 of the .noise figure at every corner of a
   clean-clone run. The replica now has the pair's size, and the estimate reads
   5 to 12 % below .noise. The row, which is the .noise figure, did not move.

10. Drawn vcm_gen, redrawn DAC and the assembled core
-----------------------------------------------------

The figures below come from ``signoff extract`` and ``signoff run`` of the
block's own configuration while it was drawn, unless another run is named.

10.1 vcm_gen's MIM too close to the vcm riser
   The vcm riser on met3 came 0.46 um from the MIMs' bottom plate and 0.8 um
   from their capm, against 1.2 and 1.34 um (KLayout capm.2b_a, Magic capm.11).
   The MIMs moved 0.8 um to the right. A narrow met4 strap that joined their two
   top plates broke met4.5a, and one met4 sheet now covers both.

10.2 DAC top plates at 90 fF to ground
   The first centre-exit drawing kept the met4 over the dummy rows and full-width
   row lines, and each top plate had 90 fF to ground. The met4 over the dummies
   went and the row lines became 0.6 um wide over the middle of each capm.

10.3 Outer straps coupled through the column gaps
   A strap in a column's outer slot took about 90 aF from the row lines through
   the gap between columns, however far it stood from the plate's edge. Each
   column's outer slots now hold grounded guard straps.

10.4 Core Cp at 86 fF from grounded bands
   Grounded met2 bands under every gap between rows kept the straps out of the
   row lines' fringe and made every unit's wiring alike within 4 aF, but took
   each top plate to 46.8 fF of ground, and the core's front end read 85.9, 89.4
   and 83.0 fF at tt, ss_cold and ff_hot against 77 fF. The met2 under each gap
   is now tied to the bottom plate of the unit beside it, so the fringe lands on
   the unit's own plate, and the trunks' met4 shields run only along the driver
   band. Each top plate has 23.5 fF to ground, the units agree within 4 aF, and
   core_cp is 60.7 to 67.0 fF.

10.5 Bottom plates shorted by their gap pieces
   The met2 piece under a column gap touched the next column's row-gap piece, so
   every bottom plate of a side became one net in LVS. The column-gap piece now
   starts 0.14 um above the row-gap piece.

10.6 Column 0 lost its top-plate contacts
   A 0.3 um row line over column 0 has no room for a capm contact, which must be
   at least 0.32 um wide, and c0 extracted with 112 units. A 0.4 x 0.5 um met4
   pad now sits over a 0.32 x 0.38 um contact.

10.7 Per-unit spread hidden in the per-capacitor figure
   The small capacitors sit in the middle of the array, so the per-capacitor
   table agreed within 4 aF while row 0 read 28 aF low and column 0 33 aF high.
   The extraction was repeated with each unit split off as its own net, and row
   0's line and column 0's piece were resized until every unit agreed within
   7 aF.

10.8 DAC fault too weak
   A c0 strap under the trunk in the driver band alone added 1.2 fF, and straps
   on both sides gave 0.41 LSB at ss_cold, since removing the gain spreads an
   error on both sides over the array. The fault runs one side's c0 strap under
   its trunk from the driver band to the top of the array (0.70 to 1.03 LSB).

10.9 Fill block on met4 read back as obstruction
   With the kit's fill-block layer on met4 and met5 over the DAC and routes, the
   core's extraction lost the fringe of every met4 edge beside the block, and
   core_cp fell from 63.5 to 41.8 fF at tt. The block is drawn on met5 only,
   where the extraction is the same as without it. Magic also skipped the
   obstruction paint silently until its type was unlocked (``tech unlock``).

10.10 Route walls in the core
   One met4 wall piece between the inp stub and the DAC's exit was left floating,
   and walls wider than their gap shorted the route to vss in LVS. The gap is now
   derived from the route and wall widths, and a tied ground block joins the two
   exits. Via stacks of the walls beside the switch's MIM broke capm.11 and moved
   to the comparator's side.

10.11 Vcm settling bench with the old DAC's loads
   vcm_settle loaded vcm with 16 fF of c9 bottom-plate wiring, the figure of the
   first DAC. The redrawn DAC ties the met2 under its gaps to the bottom plates,
   and c9's plate now has 25.6 fF, so each conversion takes more charge from
   vcm and its settled level rises further from that of the first sample. The
   bench now carries 26 fF on each c9 plate and 69 fF of vcm wiring from the
   extracted core, and vcm_wake reads 2.7 to 4.1 mV instead of 1.9 to 3.1 mV.

10.12 Whole-circuit benches past their time limits
   The bench minutes in signoff/bisalt.toml were three times the runs on the
   leaves' extractions (static 22 minutes for 7-minute runs). On the core's flat
   extraction a static run took 14 to 16 minutes in a clean-clone run, and a
   second clean-clone run with a half-tolerance run beside it stopped every
   static run at 22 minutes. Each whole-circuit bench's minutes are now three
   times its run in the next clean-clone run (static 19.5 to 21.4 minutes).

10.13 Static tolerance not confirmed on the core
   On the core's extraction the level at -0.375 V converted to 345 and then 346
   at ff_hot_lv (static_repeat 1 LSB, at its limit). A run at half the deck's
   tolerances (reltol 2.5e-5, ``signoff sim`` of a copy of the configuration with
   the halved deck) gave 345 twice, with the same static and gain figures, so
   the second code is numerical error. It is not mended: the static deck still
   runs at reltol 5e-5, and a tighter one roughly doubles its eight runs.
