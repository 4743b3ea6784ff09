..
   ------------------------------------------------------------
   design_review.rst  review findings and the runs that cover them
   ------------------------------------------------------------

Design review
=============

The plan had two reviews by reading and calculation before any circuit was
simulated, a third that ran the first circuit at its corners and at crossings
of the specification's ranges, and a fourth of the signed-off macro and of the
hard-macro plan. The tables below hold every finding, the fix and the test or
run that covers it. In sections 1 to 5 figures come from the whole ``signoff
run`` of 2026-12-25 on a clean clone of commit 2862d8e unless a ``signoff sim``
run is named, with cdac simulated as its capacitance-only extraction and the
other blocks as schematics, unless the schematic DAC is named. Sections 4, 6, 7
and 8 also hold runs of this step, each named, on the drawn DAC, switch and
comparator unless the table says otherwise. Severity is S (serious) or M
(minor).

1. First review
---------------

The first review's fourteen findings are listed below with their state.

.. list-table::
   :header-rows: 1
   :widths: 4 26 4 26 26 14

   * - No.
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
     - State
   * - 1
     - Standard-device sampling gate is off from 0.65 to 1.0 V at ss_cold, so tau is microseconds
     - S
     - LVT transmission gate. The bodies no longer follow vin while holding (see 15)
     - switch_ron at every corner (rows switch_tau, switch_tau_var); static and wakeup at ss_cold
     - Run: tau at most 2.93 ns at ss_cold with the switch of row 19
   * - 2
     - Cp scales the DAC steps but not the input, so the 15/16 points clip near 77 fF at ff_hot
     - S
     - Cp budgeted at 77 fF; switch dummies removed because they made Cp depend on the held voltage
     - frontend bench at every corner (row frontend_cp) prints Cp and alpha; static at ff_hot; sine_tt
     - Run: Cp 48.1 to 51.9 fF on the extracted DAC, from the differential step (row 22)
   * - 3
     - Model and transistor gain must agree within 0.34%; cdac alone misses 10 to 35 fF
     - S
     - Model to take its DAC steps from the extracted cdac loaded by the switch and comparator
     - agreement row: the model's DAC steps come from the differential top-plate steps of the extracted cdac in the macro's own front end (benches/model_frontend.sp), and its held sample from the same front end at 13 DC inputs
     - Run: 0 LSB rms over the 16 DC inputs at tt; model gain error 2.19 %, the same as on the transistors
   * - 4
     - PMOS StrongARM at d1 (0.88 V common mode, ss_cold) may not resolve
     - S
     - pfet_01v8_lvt pair with its n-well on the common source. The tail is narrow, because a wide tail raised the noise to 0.54 mV
     - decision bench prints the 16 LSB case at 0.88 V (row decision_088); static at ss_cold
     - Run: 10.9 ns at ss_cold
   * - 5
     - pd and rst_n act only through clocked synchronisers, so power-down fails with clk stopped
     - S
     - Asynchronous clear of every control register and clock gate, release through a two-stage synchroniser
     - pd_current with clk stopped; logic_bench asserts pd and rst_n in every cycle of a conversion and of the wake-up, clk running and stopped high and low; logic_reset from every state, with deposited register states
     - Run: 15.7 nA at tt; logic_bench 0 failures, logic_reset 0 unknown output bits on the RTL and the gate netlist
   * - 6
     - model_mc drew one comparator per sample, so every sample scored 0 or 100%
     - S
     - Banks of unit capacitors and comparators in one deck, 1000 model draws of both
     - model_mc row: benches/mismatch_banks.sp holds 64 units and 8 comparators, each its own instance, and the comparators' offsets are bisected at 0.60 and 0.88 V
     - Run: yield 99.7 to 100 % at ss_cold over three kit draws, with fitted unit sigma, offset sigma and offset change sigma that differ between the draws
   * - 7
     - A 1.5 um MIM unit cannot come out of the kit's generator
     - S
     - 2 x 2 um unit, 9.25 fF
     - cdac LVS in the analog configuration
     - Fixed: the drawn cdac of 2 x 2 um units matches its schematic in LVS
   * - 8
     - c0 settling was given all of d1's redundancy
     - M
     - c0 settles within 4 units, offset change within 5 LSB
     - DAC settling run; comparator_cm bench (offset against common mode)
     - Run: c0 within 0.0029 units and later steps within 0.0077 LSB at ss_cold (row 27); offset change at most 1.43 mV over ten mismatch draws (row 26)
   * - 9
     - tau of 30 ns leaves 0.65 LSB of a full-scale step
     - M
     - tau at most 25 ns at ss_cold with the cap-high array and Cp
     - switch_ron (row switch_tau)
     - Run: 2.93 ns with the switch of row 19
   * - 10
     - The noise row had no operating point
     - M
     - .noise at the balanced evaluation point with the integration nodes held equal, band from the integration time
     - noise row
     - Run: 0.345 mV at ss_hot, an estimate from .noise
   * - 11
     - The CPU estimate named the wrong longest run
     - M
     - Sine named as the longest run, minutes set from timed runs
     - CPU time recorded in the README
     - Run
   * - 12
     - valid was described both per code change and per conversion
     - M
     - valid pulses once per conversion
     - logic_bench counts valid pulses in every conversion
     - Run: 0 failures
   * - 13
     - Power-down current holds only with clk stopped
     - M
     - clk stopped in sleep is an operating condition; the current with clk running is printed
     - pd_current bench prints clock_running_na
     - Run: 4.5 uA with clk running at tt, 6.6 uA at ff_hot (a figure printed beside the row)
   * - 14
     - LVT gates leak more at ff_hot and droop the held plates
     - M
     - Held-plate droop checked at ff_hot and ss_hot
     - switch_hold at every corner (row hold_droop)
     - Run: 0.075 LSB at ff_hot_lv with the switch of row 19

2. Second review
----------------

The second review read the plan again and gave two cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 4 26 26 14

   * - No.
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
     - State
   * - 15
     - Bodies tied to vin forward-bias the PMOS drain junction once c0 lifts the held top plate by 0.54 V, and the lost charge is not recovered
     - S
     - The wells follow vin only while tracking and go to vdd and vss while the switch is off, NMOS in a p-well over deep n-well
     - switch_hold at ff_hot and ss_hot with 0.04 V and 1.16 V inputs and a falling input (row hold_droop); it prints the smallest reverse bias on vout
     - Fixed: 0.075 LSB at ff_hot_lv; reverse bias at least 37.0 mV at every corner (row hold_margin) with the switch of row 19
   * - 16
     - A tau that varies over the swing distorts a near-Nyquist sine at ss_cold, and a low-frequency model sine hides it
     - S
     - Switch widths set for a tau variation of 0.66 ns at ss_cold. The model's sine is to run at 29/64 of the sample rate
     - switch_ron (row switch_tau_var, at most 1.5 ns) and switch_track at 29/64 of the sample rate (row track_sndr, at least 58 dB) at ss_cold
     - Fixed for the switch: at least 67.1 dB at every corner with the switch of row 19. The model's sine runs 1857 cycles in 4096 samples, the coherent frequency nearest 29/64 of the sample rate: 58.9 dB SNDR at ss_cold, and its front end alone gives 68.9 dB SFDR against 69.4 dB for the transistor switches

3. Review of the first circuit
------------------------------

The third review ran the first circuit from a clean clone at the locked corners
and at crossings of the ranges, and read its codes and netlists. Its findings are
below.

.. list-table::
   :header-rows: 1
   :widths: 4 26 4 26 26 14

   * - No.
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
     - State
   * - 17
     - The whole-circuit decks set no tolerance and ran at reltol 1e-3. Conversions of one DC level differed by up to 2 codes at ff_hot_lv, and the static row read 3.67 LSB there against 1.8 LSB at 1e-4
     - S
     - Every deck sets its tolerances, each checked by a run at half of them (section 4). The whole-circuit decks run at reltol 1e-4
     - static prints repeat_lsb, a row of at most 1 LSB at every corner (static_repeat); the half-tolerance runs of section 4
     - Fixed: repeat 0 LSB at ff_hot_lv, and every code of the static bench equal at 1e-4 and 5e-5 (schematic DAC)
   * - 18
     - sine.sp has .meas lines and a control section that calls run, so batch mode simulated it twice
     - M
     - Its measures moved into the control section
     - the sine run's log holds one transient; CI time in the README
     - Fixed: one simulation, 13.0 minutes at tt in the clean-clone run
   * - 19
     - The held sample bows at the fast corners. The 56/0.35 um LVT PMOS's channel charge gave the switches alone 52.1 dB SFDR at ff_hot_lv, and the whole circuit 1.8 LSB on the static row there. Opening the PMOS first, as first proposed, made it worse at 1.5 V
     - S
     - PMOS 14/0.35 um, NMOS 20/0.15 um with about 550 Ohm of res_high_po in its leg, core drivers chained so that the NMOS opens first. Tau, its variation, hold droop, Cp and the junction margin still hold
     - switch_track at every corner (rows track_sndr, track_sfdr); switch_ron, switch_hold and frontend at every corner; static at every corner
     - Fixed: switches alone at least 67.1 dB SNDR and 67.3 dB SFDR (ff_hot_lv); static 0.8 LSB at ff_hot_lv (``signoff sim signoff/bisalt.toml static --corner ff_hot_lv``)
   * - 20
     - A cubic bow is 1.54 times its third harmonic, so the 60 dB that the budget named for the switches is a 0.74 LSB bow
     - M
     - Switches alone at least 63 dB SFDR, a bow within 0.5 LSB
     - project row track_sfdr at every corner
     - Fixed: 67.3 dB at ff_hot_lv, the worst corner
   * - 21
     - track_sndr ran at ss_cold only, as worst at slow and cold, but read 52.1 dB at ff_hot_lv
     - S
     - Its corner list is dropped, as are those of switch_tau, switch_tau_var and hold_droop, whose reasons were claims of the same kind
     - the four rows at every locked corner
     - Fixed: track 67.1 dB at ff_hot_lv; tau variation 1.08 ns at ss_cold; hold droop 0.075 LSB at ff_hot_lv
   * - 22
     - Interleaving the two sides in one array puts about 57 fF between the top-plate straps, which a one-sided step sees twice; the front-end bench took alpha from one plate and counted it once
     - S
     - Each side is its own common-centroid array, the two mirrored about one grounded met4 line inside a ring of grounded dummies. Alpha and Cp come from the differential step
     - frontend_cp on the extraction at every corner; dac_weights
     - Fixed: no top_p to top_n coupling in the extraction; Cp 48.1 to 51.9 fF
   * - 23
     - Planted faults rerun their row at every corner with a share of the cores, and the two configurations ran one after the other
     - M
     - Each fault aims at a short row (hold_droop, dac_weights); the configurations run side by side
     - CI time in the README
     - Run: 19.7 minutes for the whole ``.ci/run``
   * - 24
     - The noise bench printed a hand estimate of 0.479 mV beside the .noise figure of 0.345 mV at ss_hot, and nothing said which holds
     - M
     - The estimate took the integrated gm as the realised gain times the integration capacitance, which charges a loss common to signal and noise to the signal alone. It now integrates gm over the transient. The .noise figure is the one judged
     - noise bench
     - Fixed: 0.353 mV by hand against 0.345 mV from .noise at ss_hot
   * - 25
     - The static row was met with 0.2 LSB of margin at ff_hot_lv, and the drawn DAC and mismatch were still to come
     - S
     - Fixed by 19. The circuit's own error is aimed at 1 LSB or less at every corner, which the 16-point measure's quantisation of up to 1 LSB sits on
     - static at every corner; static_mismatch with three kit draws at tt
     - Fixed: 0.47 to 0.80 LSB over the five corners, and 0.67 to 0.80 LSB for three mismatch draws at tt
   * - 26
     - The comparator's offset spreads with a sigma of 13.9 mV over ten kit draws at ss_cold, about 18 LSB at 3 sigma, while its change from 0.6 V to 0.88 V spreads by 0.71 mV. Only the change must fit the redundancy
     - M
     - The change is held within 5 LSB (11.7 mV) at every sample, the offset's sigma is printed, and the datasheet is to state the offset
     - comparator_cm with 10 samples at ss_cold (rows offset_shift, offset_shift_3sigma, offset_sigma)
     - Run: largest change 1.43 mV, sigma 0.71 mV; offset sigma 13.9 mV (``--samples 10``)
   * - 27
     - No bench showed that c0 settles within 4 units and later steps within 0.25 LSB in the 31 ns low phase (finding 8)
     - M
     - DAC settling bench, with vref through its 50 Ohm and the logic's kit cells as drivers
     - rows dac_settling_c0 and dac_settling_later at ss_cold and ff_hot_lv
     - Fixed: 0.0029 units and 0.0078 LSB at ss_cold; at tt, ss_hot and ff_hot at most 0.0005 units and 0.0013 LSB (``signoff sim signoff/bisalt.toml dac_settling --corner tt,ss_hot,ff_hot``)
   * - 28
     - The blocks' benches had not run at the crossings of the ranges
     - M
     - Each block's shortest bench at nine crossing corners (section 5)
     - ``make crossings``
     - Run: see section 5

4. Tolerance checks
-------------------

Each deck was run once more with its tolerances halved, by
``python3 scripts/half_tolerance.py BENCH CORNER`` (reltol, abstol, vntol and
chgtol halved) or by a copy that also halved the maximum time step, where the
table says so. No figure moved by more than a tenth of its margin. The table
below gives each run.

.. list-table::
   :header-rows: 1
   :widths: 14 14 16 26 26

   * - Bench
     - Corner
     - Tolerance
     - Figure at the set tolerance
     - Figure at half of it
   * - static
     - ff_hot_lv
     - reltol 1e-4
     - 1.8 LSB, repeat 0 (schematic DAC, first-cut switch)
     - 1.8 LSB, repeat 0, all 33 codes equal
   * - static
     - tt
     - reltol 1e-4, KLU and bypass
     - 0.8 LSB, gain 2.1875 %, repeat 0; the plain solver at reltol 1e-4 gave one code of 33 one lower (871) and repeat 1
     - 0.8 LSB, gain 2.1875 %, repeat 0, all 33 codes equal, against the plain solver at 5e-5; the first 12 us with KLU and bypass at 5e-5 also equal
   * - sine
     - tt
     - reltol 1e-4
     - 58.579 dB SNDR, 60.111 dB SFDR (schematic DAC, first-cut switch)
     - 58.579 dB, 60.111 dB
   * - wakeup
     - ff_hot_lv
     - reltol 1e-4
     - 5.0030 us (schematic DAC, first-cut switch)
     - 5.0029 us
   * - power
     - tt
     - reltol 1e-3
     - 55.27 uW, 81 wake edges (extracted core, logic of extracted kit cells with wire loads)
     - 55.37 uW, 81 wake edges (margin 94.7 uW)
   * - pd_current
     - tt
     - reltol 1e-3
     - 18.06 nA (extracted core, logic of extracted kit cells with wire loads)
     - 16.87 nA (margin 182 nA)
   * - frontend
     - ff_hot
     - reltol 1e-5, vntol 1e-7
     - Cp 21.794 fF (schematic DAC without wiring)
     - 21.794 fF
   * - switch_track
     - ff_hot_lv, ss_cold
     - reltol 1e-5, vntol 1e-7, abstol 1e-13, step halved
     - 67.102 / 67.269 dB and 67.610 / 69.432 dB (SNDR / SFDR)
     - 67.091 / 67.254 dB and 67.610 / 69.428 dB
   * - switch_ron
     - ff_hot_lv, ss_cold
     - reltol 1e-5, vntol 1e-7, abstol 1e-13, step halved
     - tau 1.2664 / 2.9330 ns, variation 0.2653 / 1.0844 ns
     - equal
   * - switch_hold
     - ff_hot_lv, ss_cold
     - reltol 1e-5, vntol 1e-7, abstol 1e-13, step halved
     - droop 0.075342 / 0.000427 LSB, margin 37.535 / 38.800 mV
     - 0.075256 / 0.000427 LSB, 37.533 / 38.800 mV
   * - dac_weights
     - tt, ff_hot
     - reltol 1e-5, abstol 1e-15, vntol 1e-8, chgtol 1e-18, step halved
     - 0.218552 / 0.259056 LSB (first-cut switch)
     - equal to six digits
   * - dac_settling
     - ss_cold, ff_hot_lv
     - reltol 1e-5, vntol 1e-7, abstol 1e-13, step halved
     - c0 0.000107 / 0.000427 units, later 0.000896 / 0.000853 LSB (schematic DAC); 0.00288 units, 0.00777 LSB at ss_cold
     - 0.000811 / 0.000299 units, 0.001365 / 0.000427 LSB; 0.00284 units, 0.00772 LSB
   * - comparator_cm
     - ss_cold
     - reltol 1e-5, vntol 1e-7, abstol 1e-13
     - delays 8.476 to 13.752 ns; shifts -0.0366 and 0.6958 mV in samples 1 and 2
     - delays within 0.3 ps; shifts -0.0366 and 0.708 mV
   * - decision
     - ss_cold
     - reltol 1e-5, vntol 1e-7, abstol 1e-13
     - 8.61487 ns, 10.8518 ns at 0.88 V
     - 8.6148 ns, 10.8518 ns
   * - noise
     - ss_hot
     - reltol 1e-5, vntol 1e-7, abstol 1e-13
     - 0.34521 mV
     - 0.345215 mV
   * - vcm_settle
     - ss_cold
     - reltol 1e-5
     - 5.2722 mV from its settled value at the first sample
     - 5.2722 mV
   * - model (command)
     - ss_cold
     - each deck's own; model_frontend reltol 1e-5, abstol 1e-15, vntol 1e-8, chgtol 1e-18
     - 58.845 dB SNDR, 66.070 dB SFDR (held-sample levels from 0 to 1.2 V)
     - 58.845 dB, 66.070 dB
   * - model_mc (command)
     - ss_cold, three kit draws
     - each deck's own; mismatch_banks reltol 1e-5, vntol 1e-7, abstol 1e-13
     - yield 99.7 to 100 %, INL 99th percentile 0.691 to 0.699 LSB
     - yield 99.7 to 100 %, 0.688 to 0.699 LSB
   * - agreement (command)
     - tt
     - each deck's own; static reltol 1e-4 with KLU and bypass
     - 0 LSB rms, gain error 2.1875 % for both (held-sample levels from 0 to 1.2 V)
     - 0 LSB rms, 2.1875 % for both
   * - static
     - ss_cold
     - reltol 5e-5 with KLU and bypass (drawn switch and comparator)
     - 0.6 LSB, repeat 0; at reltol 1e-4 it read 0.867 LSB, repeat 1
     - 0.6 LSB, repeat 0, all 33 codes equal
   * - switch_hold
     - ff_hot, ff_hot_lv
     - reltol 1e-5, vntol 1e-7, abstol 1e-13 (drawn switch)
     - 0.21585 and 0.21577 LSB, margin 2.033 and 1.415 mV
     - 0.21581 and 0.21577 LSB, margin 2.030 and 1.413 mV
   * - switch_track
     - ff_hot_lv
     - reltol 1e-5 (plates moved to vcm, schematic switch)
     - 68.804 dB, SFDR 68.979 dB
     - 68.789 dB, SFDR 68.962 dB
   * - wakeup
     - ss_hot
     - reltol 1e-4 with KLU and bypass (schematic switch and comparator)
     - Vcm error 3.9309 mV, 5.0606 us
     - 3.9309 mV, 5.0606 us
   * - vcm_settle
     - ss_hot, tt
     - reltol 1e-5
     - 3.2171 and 2.4476 mV
     - 3.2171 and 2.4477 mV
   * - dac_settling
     - ss_cold, ff_hot_lv
     - reltol 1e-5 (moves at 6.25 ns)
     - c0 0.008 and 0.000875 units, later 0.042112 and 0.00512 LSB
     - c0 0.008064 and 0.000875 units, later 0.042112 and 0.00469 LSB
   * - noise
     - ff_hot
     - reltol 1e-5, vntol 1e-7, abstol 1e-13 (drawn comparator)
     - 0.51267 mV
     - 0.51267 mV
   * - comparator_cm
     - ss_cold, ten kit draws
     - reltol 1e-5, vntol 1e-7, abstol 1e-13 (drawn comparator, search ended within 1 mV when undecided)
     - largest change 1.42822 mV, three sigma 2.5468 mV, sigma 9.4215 mV
     - 1.42822 mV, 2.5476 mV, 9.4215 mV
   * - transitions (command)
     - ss_cold
     - each deck's own; transitions reltol 1e-4 (schematic switch and comparator)
     - widths of 15 codes, section 7
     - the same widths to the last digit

A command bench was checked by ``scripts/half_tolerance.py`` with every deck of
benches/ halved. The model and agreement checks ran before the front-end deck's
held-sample levels moved in from the rails to 0.03 and 1.17 V, and the Monte
Carlo check after it, because at half the tolerances the first kit draw stalled
the front-end deck at its 1.2 V level (see the design failures, section 7.5).

The static run at tt with KLU and bypass used the final switch and the
extracted DAC. The other whole-circuit checks ran on the first-cut switch and
the schematic DAC, before either changed. The numerical error they show is that of the floating
top plates and the logic's edges, which both circuits share, so the checks were
not repeated on the final circuit.

5. Crossings of the ranges
--------------------------

Each block's shortest bench was run once, outside CI, at the nine corners of
benches/crossings.toml that the specification's ranges allow beside the five
locked ones: ss at 1.5 V and 0 C with passives low, ff at 1.5 V and 1.98 V at
0 C and 85 C with passives high and low, and tt at 1.5 V and 1.98 V. The runs
were ``signoff sim benches/crossings.toml BENCH --corner CORNER`` for each bench
and corner, which ``make crossings`` repeats in one command. Every row was met at
every crossing. The table below gives the figures, all from the schematic blocks
with the extracted cdac.

.. list-table::
   :header-rows: 1
   :widths: 16 9 9 10 10 9 9 9 9 10

   * - Corner
     - tau, ns
     - tau var., ns
     - track SNDR, dB
     - track SFDR, dB
     - droop, LSB
     - junction margin, mV
     - decision, ns (0.5 LSB / 0.88 V)
     - c0 settle, units / later, LSB
     - Vcm at first sample, mV from settled
   * - ss_cold_plow
     - 1.98
     - 0.76
     - 68.4
     - 70.7
     - 0.0009
     - 37.9
     - 7.27 / 8.97
     - 0.0011 / 0.0007
     - 0.20
   * - ff_lv_cold_plow
     - 1.27
     - 0.27
     - 70.6
     - 71.5
     - 0.0009
     - 37.5
     - 4.90 / 4.34
     - 0.0003 / 0.0009
     - 0.34
   * - ff_lv_cold_phigh
     - 2.26
     - 0.76
     - 71.1
     - 73.2
     - 0.0004
     - 38.6
     - 5.73 / 5.20
     - 0.0003 / 0.0006
     - 7.11
   * - ff_lv_hot_phigh
     - 2.32
     - 0.71
     - 68.3
     - 68.6
     - 0.051
     - 38.6
     - 4.79 / 4.07
     - 0.0002 / 0.0004
     - 8.64
   * - ff_hv_cold_plow
     - 1.21
     - 0.52
     - 75.4
     - 76.3
     - 0.0004
     - 36.9
     - 2.11 / 1.70
     - 0.0003 / 0.0013
     - 0.34
   * - ff_hv_cold_phigh
     - 2.24
     - 1.15
     - 78.8
     - 80.5
     - 0.0004
     - 38.3
     - 2.42 / 2.01
     - 0.0003 / 0.0009
     - 7.11
   * - ff_hv_hot_phigh
     - 2.30
     - 1.13
     - 72.8
     - 72.9
     - 0.051
     - 38.4
     - 2.40 / 2.00
     - 0.0002 / 0.0009
     - 8.64
   * - tt_lv
     - 1.82
     - 0.42
     - 72.4
     - 75.0
     - 0.0009
     - 38.3
     - 5.97 / 5.77
     - 0.0003 / 0.0007
     - 1.87
   * - tt_hv
     - 1.69
     - 0.73
     - 80.4
     - 81.1
     - 0.0009
     - 37.9
     - 2.60 / 2.20
     - 0.0005 / 0.0009
     - 1.87

The tau variation is largest at ff, 1.98 V, 0 C with passives high (1.15 ns),
above its 1.08 ns at ss_cold, which is why switch_tau_var now runs at every
locked corner. The decision bench ran with the first-cut switch, which it does
not contain. Vcm at the first sample now has the whole-circuit row wakeup_vcm,
and vcm_settle, which runs the logic in d_cosim with c9's load on vcm, serves
the drawn generator's locked row in a later step. On the 2 x 300 kOhm divider
its crossing runs gave 1.55 to 3.53 mV at the first sample (ff_hv_hot_phigh
worst), and the DAC settling bench with its moves at 6.25 ns gave at most
0.0034 units on c0 and 0.0119 LSB on the later steps (ss_cold_plow worst).
``make crossings`` ran again on commit 08f0c44 with the drawn comparator and
switch: decision 9.46 ns and decision_088 11.8 ns (ss_cold_plow), tau at most
2.32 ns with 1.15 ns of variation, track SNDR and SFDR at least 68.1 and 69.6 dB,
hold droop at most 0.148 LSB and hold margin at least 1.37 mV (ff_lv_cold_plow),
c0 0.0033 units and later steps 0.0119 LSB. No block missed a row at a
crossing, so no crossing corner was added to the sign-off configuration.

6. Review of the signed-off macro
---------------------------------

The review of the signed-off macro and of the hard-macro plan found the cases
below. Figures come from the clean-clone run named in the README unless a
``signoff sim`` run is named. Row 36 belongs to the bootstrapped switch, a later
step.

.. list-table::
   :header-rows: 1
   :widths: 4 26 4 26 26 14

   * - No.
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
     - State
   * - 24
     - The hold bench held 0.04 and 1.16 V. At 0 V the held plate sat 2.9 mV below ground at ff_hot, so a drain junction conducted, and the droop rose to 0.206 LSB
     - S
     - The bench holds 0 V, 1.2 V and an input falling to 0 V at the sampling instant. A 1 x 2 um MIM from sw_b to vout lifts a plate held at 0 V above ground
     - hold_droop and hold_margin at every corner; switch_droop on the drawn switch at tt, ss_cold and ff_hot. Without the MIM, hold_margin fails at every corner (-0.49 to -1.78 mV, scratch copy)
     - Fixed: margin at least 1.4 mV, droop at most 0.216 LSB (ff_hot, subthreshold leakage of the LVT NMOS at a 0 V input)
   * - 25
     - The wakeup row could not see Vcm: with the divider's upper arm cut it still read 5.065 us, and Vcm was 15 mV short at the first sample at ss
     - S
     - Row wakeup_vcm: vcm at the end of the first sample after release, from the logic's own sample net, within 6 mV of its settled value, pd released 5 ns after a rising edge. Divider 2 x 300 kOhm with 2 pF. vcm_settle runs the logic in d_cosim and loads vcm with c9's Vcm gate, driver and unit
     - wakeup_vcm at every corner; the planted open upper arm fails it (10.0 to 14.2 mV) while wakeup still reads 5.06 us
     - Fixed: 2.5 to 3.9 mV (9.9 and 11.6 mV at ss_cold and ss_hot with the old divider)
   * - 26
     - No static point lay within 10 LSB of codes 272, 512 and 752, where the model puts the drawn DAC's DNL
     - S
     - ``make transitions``: slow ramps about those codes on the whole circuit, widths beside the model's
     - Section 7, at ss_cold and ff_hot_lv, checked at half tolerance
     - Run: no missing code; narrowest 0.39 LSB (codes 271, 272, 751, 752 at ff_hot_lv), within 1/8 LSB of the model
   * - 27
     - dac_settling moved the capacitors 1 ns after the falling edge; the routed logic may deliver them 6.25 ns after it
     - M
     - The bench moves them at 6.25 ns
     - dac_settling_c0 and dac_settling_later at ss_cold and ff_hot_lv
     - Fixed: c0 0.008 units, later steps 0.042 LSB at ss_cold (``signoff sim``)
   * - 28
     - Noise ran at ss_hot alone; at ff, 1.98 V, 85 C the pair nears strong inversion
     - M
     - Row noise_corners at every corner beside the locked one; row model_sndr_ff; the comparator's comment says where the pair is in moderate inversion
     - noise at every corner; the model at ff_hot
     - Run: 0.25 to 0.51 mV, highest at ff_hot; the model gives 57.0 dB at ff_hot
   * - 29
     - The Vcm arms' value in the comments was wrong; c9's Vcm NMOS was subthreshold at ss_cold and its PMOS never on; the common mode does not return to Vcm; the switched wells' junctions were not simulated; the SFDR contributions came from no committed command; model_mc fitted its offset spread from 8 comparators
     - M
     - Arms 299 kOhm at tt as written (they were 160 kOhm, not 150 or 178.6). c9's Vcm gate is one nfet_01v8_lvt 0.84/0.35 um (0.70 V threshold at ss_cold, 8.2 kOhm on), the PMOS removed. The README and datasheet give the 36 mV fall of the common mode. The drawn switch's extraction holds its wells as capacitance (datasheet, section 2). scripts/sfdr_contributions.py. mismatch_banks.sp holds 32 comparators
     - dac_weights and cdac's LVS; dac_settling; model_mc; ``python3 scripts/sfdr_contributions.py``
     - Fixed
   * - 30
     - A record cut inside its last line was read (1023 as 10), linearity dropped codes above 1023, and a falling table grid was interpolated wrongly
     - M
     - Every reader requires a whole last line; linearity refuses codes outside 0 to 1023; the model's parameters refuse a grid that does not rise
     - tests/test_measure.py and tests/test_model.py, with a record cut inside its last line, out-of-range codes and each falling grid
     - Fixed
   * - 31
     - The drawn DAC's wiring adds 0.69 to 0.80 fF a unit, unevenly (-0.18 LSB on c0 and c1); the ring's ties are single vias and the pins labels; the layout fault is caught at ss_cold by 0.511 against 0.5
     - M
     - DAC redrawn: every column has the same eight strap slots on met1 (grounded guards at the plate edges, grounded fill), every strap the full height, met2 under the gaps tied to the unit's own bottom plate, 0.6 um row lines ended alike at both edges. Via arrays at every ground tie, every pin a port on metal. The fault runs one side's c0 strap under its trunk through the array
     - dac_weights at tt, ss_cold and ff_hot; the per-capacitor wiring from ``signoff extract`` and scripts/cdac_wiring.py (section 9); the fault in the cdac configuration
     - Fixed: wiring 0.5459 to 0.5500 fF a unit (0.0042 fF spread, 0.1085 before); dac_weights 0.022, 0.018 and 0.028 LSB at tt, ss_cold and ff_hot; the fault 0.70 to 1.03 LSB against 0.5
   * - 32
     - The locked Vcm row (1 % at the first sample) failed with 64 wake cycles and the first divider
     - S
     - 2 x 300 kOhm with 2 pF (an earlier step), now drawn with 14 interleaved segments an arm and end dummies; vcm_settle carries c9's bottom-plate wiring and vcm's route as the extracted core has them
     - vcm_wake on the extracted vcm_gen at tt, ss_cold and ff_hot; wakeup_vcm on the extracted core at every corner; the open upper arm, now a patch of the layout script, fails vcm_wake
     - Fixed: vcm_wake 2.7 to 4.1 mV; wakeup_vcm 3.3 to 4.9 mV (ss_hot; c9's bottom plate carries 25.6 fF of wiring in the redrawn DAC, against 16.5 fF); the open arm 12.6 to 16.5 mV
   * - 33
     - CI would grow to about 280 CPU minutes with rows on the core, transition benches and macro rows, and a row could run twice on one netlist
     - M
     - No row runs twice on one netlist: frontend_cp keeps ss_hot and ff_hot_lv beside core_cp's three corners, hold_droop and hold_margin keep ss_hot and ff_hot_lv beside the switch's own configuration; the transition search stays a make target; the switch, c5 and Vcm faults moved to the blocks' own short rows; the block configurations run in two chains beside the whole-circuit one
     - the clean-clone CI time, README section 7
     - Met: the clean-clone run of 28069cf took 27.7 minutes (212 CPU minutes); the run of f311617 took 44.5 minutes with a half-tolerance run beside it (README section 7)
   * - 34
     - The top plates left at the DAC's outer corners, 120 um apart; routes to a centred comparator would add 20 to 35 fF a plate, no row would see them, and chip fill would add more
     - S
     - The top plates leave at the centre beside the grounded line and reach the comparator below on 0.4 um met4 routes between grounded walls over a grounded plane. The core's own row core_cp judges its extraction, which every whole-circuit deck and the model's front end simulate. A project row, top_plate_kick, reads the largest capacitance from a top plate to a switching net; a planted control run under a top-plate route fails it. Fill blocked on met5
     - core_cp and top_plate_kick at tt, ss_cold and ff_hot; the core's fault
     - Fixed: core_cp 63.5, 67.0 and 60.7 fF at tt, ss_cold and ff_hot; top_plate_kick 0.0199 fF against 0.09 fF, 0.412 fF under the fault. Met4 fill not blocked (row 45)
   * - 35
     - A one-row A-B-B-A input quad gives dp two drains and dn one, 4 to 7 mV of offset
     - S
     - Two-row cross-quad, D A A B B D over D B B A A D, the rest mirrored about clkb. C(dp) minus C(dn) read from ``signoff extract`` before simulating
     - comparator_offset at tt, ss_cold and ff_hot; the planted long dp strap fails it
     - Fixed: C(dp) minus C(dn) +0.002 fF, C(xp) minus C(xn) -0.010 fF; offset 0.13 to 0.46 mV, 5.3 to 12.7 mV under the fault
   * - 37
     - A tracking row on the leaf could hardly be broken by its layout
     - M
     - The switch's locked row is the droop over the whole input range
     - switch_droop at tt, ss_cold and ff_hot
     - Fixed: 0.216 LSB at ff_hot
   * - 38
     - The fast corners' sine bows in the circuit (third harmonic 0.38 LSB at ff_hot_lv) while the switch bench read 67.3 dB SFDR
     - M
     - Split by runs (section 8): the held samples carry 0.24 LSB, from tracking and the charge at opening; the open switch adds nothing while the plate moves; the conversion adds 0.06 to 0.15 LSB at every corner but ss_cold, from the loads that it moves. The switch bench now moves each plate to vcm after the opening
     - ``make sine-corners``; switch_track at every corner
     - Recorded, not mended: SNDR at least 57.6 dB at every corner
   * - 39
     - The drawn switch couples the input onto the held plate through 6.2 fF of finger stripes (nd to vin 3.94 fF, vout to vin 2.29 fF), so a held sample follows a later input by about 0.3 %
     - M
     - The static staircase now steps inside a sampling phase. A dummy from the opposite input on each plate would cancel the coupling at the core, for about 6 fF more Cp a side
     - switch_track prints the held sample's change over the hold (track_droop_mv, 4.1 to 6.0 mV with a moving input)
     - Open: no dummy is drawn in the core; its extraction holds 2.3 fF from vinp to top_p, the switch's own
   * - 40
     - With the drawn switch and comparator Cp is 72.4 fF at ss_cold, so the core's routes have under 5 fF of the 77 fF
     - S
     - The comparator's pair kept its first area (four times the area gave 85 fF). The switch's MIM and stripes take about 10 fF. The core's routes and the Cp budget are the next step's
     - frontend_cp at every corner
     - Fixed: the redrawn DAC has 23.5 fF a plate to ground against 32.2 fF, and the core's routes add about 3.9 fF (a copy of the core configuration on the schematic core with extracted leaves read 59.7, 63.1 and 57.0 fF); core_cp 63.5, 67.0 and 60.7 fF at tt, ss_cold and ff_hot, frontend_cp 66.9 and 61.3 fF at ss_hot and ff_hot_lv
   * - 41
     - Magic reads the fill-block layers back as obstruction and shields every wire from the substrate in the extraction
     - M
     - No leaf carries fill block; the core must block fill without changing its extraction
     - ``signoff extract`` of each leaf
     - Partly fixed: the core carries the block on met5, where its extraction equals the one without it; on met4 it is not drawn (row 45)

7. Code transitions near the largest DNL
----------------------------------------

``make transitions`` converts three slow ramps on the whole circuit at a corner,
each 6.5 LSB wide about code 272, 512 or 752 at 1/8 LSB a conversion, where the
model puts the drawn DAC's largest DNL. The bench (benches/searches.toml,
command ``python3 -m bisalt.bench transitions``) centres each ramp on the model's
code at that corner and reads every code's width by code density, in LSB of the
model's mean code width, beside the model's noise-free width of the same code.
The runs below were made on commit 5957bc6, with the extracted cdac and the
other blocks as schematics, at reltol 1e-4. The deck now runs at 5e-5, as the
static deck does since the drawn switch and comparator came in, and was not
run again on the drawn blocks. A run at ss_cold with every
tolerance halved (``python3 scripts/half_tolerance.py transitions ss_cold
benches/searches.toml``) gave the same widths to the last digit. No code is
missing at either corner and no code fell back along a ramp. The transistor
widths are read to 1/8 LSB, so they agree with the model within that step.

.. list-table::
   :header-rows: 1
   :widths: 10 18 18 18 18

   * - Code
     - ss_cold, transistors
     - ss_cold, model
     - ff_hot_lv, transistors
     - ff_hot_lv, model
   * - 270
     - 1.018
     - 1.018
     - 0.900
     - 1.013
   * - 271
     - 0.509
     - 0.557
     - 0.386
     - 0.354
   * - 272
     - 0.636
     - 0.541
     - 0.386
     - 0.370
   * - 273
     - 1.018
     - 1.018
     - 1.029
     - 1.013
   * - 274
     - 1.018
     - 1.002
     - 1.029
     - 1.013
   * - 510
     - 1.018
     - 1.018
     - 1.029
     - 1.013
   * - 511
     - 0.764
     - 0.748
     - 0.643
     - 0.627
   * - 512
     - 0.764
     - 0.732
     - 0.643
     - 0.627
   * - 513
     - 1.018
     - 1.018
     - 1.029
     - 1.013
   * - 514
     - 0.891
     - 1.018
     - 1.029
     - 0.997
   * - 750
     - 1.018
     - 1.002
     - 1.029
     - 1.013
   * - 751
     - 0.509
     - 0.557
     - 0.386
     - 0.370
   * - 752
     - 0.636
     - 0.541
     - 0.386
     - 0.354
   * - 753
     - 1.018
     - 1.018
     - 1.029
     - 1.013
   * - 754
     - 1.018
     - 1.018
     - 1.029
     - 1.013

8. The sine at every corner
---------------------------

``make sine-corners`` runs the whole-circuit sine bench at every locked corner,
although the locked row judges tt alone. The bench now also reads the
differential top plates 15 ns after each opening and splits the third
harmonic of the codes into the part already in the held samples and the part
that the conversion adds (the third harmonic of the codes less their straight
fit to the held samples), both in LSB. The runs below were made on commit
fc769cc, with the extracted cdac and the other blocks as schematics.

.. list-table::
   :header-rows: 1
   :widths: 12 12 12 14 14 16 16

   * - Corner
     - SNDR, dB
     - SFDR, dB
     - HD3, LSB
     - Held HD3, LSB
     - Added by the conversion, LSB
     - Held-sample SFDR, dB
   * - tt
     - 60.16
     - 67.22
     - 0.215
     - 0.069
     - 0.151
     - 77.11
   * - ss_cold
     - 60.75
     - 66.43
     - 0.041
     - 0.037
     - 0.004
     - 69.15
   * - ss_hot
     - 60.04
     - 66.92
     - 0.222
     - 0.140
     - 0.083
     - 70.95
   * - ff_hot
     - 57.64
     - 65.03
     - 0.238
     - 0.176
     - 0.063
     - 69.03
   * - ff_hot_lv
     - 57.56
     - 62.37
     - 0.379
     - 0.238
     - 0.153
     - 66.42

The locked sine row holds at tt with 5.2 dB of margin, and the SNDR stays above
55 dB at every corner. At ss_cold the third harmonic is 0.04 LSB. At the fast
corners the held samples carry most of it (0.24 LSB at ff_hot_lv), and the
conversion adds 0.06 to 0.15 LSB in nearly the same phase, about as much at tt
as at ff_hot_lv. The parts of the switch were separated by runs of the switch
bench at ff_hot_lv, listed below.

- Tracking and the charge at opening. A run with a sine of 15.625 kHz, which the
  plates follow with no lag (``signoff sim signoff/bisalt.toml switch_track
  --corner ff_hot_lv --at fin=15625``), leaves the charge at opening alone. Its
  held samples give 72.1 dB SFDR (0.12 LSB of third harmonic) against 69.0 dB
  (0.17 LSB) at 29/64 of the sample rate, so the two share the held part.
- Leakage and coupling through the open switch while the plate moves. The
  switch bench now carries each top plate to vcm after the opening, in ten
  binary steps as a conversion does, while the input goes on moving, and reads
  the sample at the last move. At ff_hot_lv it gives 69.0 dB SFDR, against
  67.3 dB with the plates still, and a plate moved and brought back returned
  within 38 uV. The open switch therefore adds no bow.
- The comparator as load. A scratch copy of the switch bench with the
  comparator in reset on each plate and 41 fF of fixed load in place of 47 fF
  gives 69.8 dB at ff_hot_lv, so the comparator's input does not bend the held
  samples either.

The circuit's held samples at ff_hot_lv (66.4 dB SFDR, 0.24 LSB) stay 0.07 LSB
worse than the switch bench's. The parts not yet copied into the bench are the
DAC's bottom-plate drivers on vref during tracking and the switch drivers' edges
from the logic. The conversion's share is not the switch's. It comes from the
top-plate loads that the conversion moves (the comparator's input and the DAC)
and was not split further. Nothing was changed in the circuit for this. The
gain of the codes is 1.8 to 3.0 % above one at the corners (gain_error row), so
codes 0 and 1023 are reached up to 3 % inside the 2.4 V full scale, which the
datasheet's input range states.

9. Review of the drawn comparator and switch
--------------------------------------------

The review of the landing that drew the comparator and the switch found the
cases below. Rows 43, 44, 46 and 55 belong to the macro's step and are open.

.. list-table::
   :header-rows: 1
   :widths: 4 26 4 26 26 14

   * - No.
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
     - State
   * - 42
     - CI took 33.2 minutes on 8 cores, over the 30 aimed at, before the vcm_gen, core and macro configurations; the open-Vcm fault reran the whole-circuit wake-up at five corners
     - M
     - Each fault aimed at the block's own short row (the open arm at vcm_wake, the switch's wells at switch_droop, c5 at dac_weights), the block configurations in two chains beside the whole-circuit one. The power deck is not yet shortened (row 46)
     - the clean-clone CI time, README section 7
     - Met: the clean-clone run of 28069cf took 27.7 minutes (212 CPU minutes); the run of f311617 took 44.5 minutes with a half-tolerance run beside it (README section 7)
   * - 43
     - The agreement row moved from 0 to 0.56 LSB when the comparator and switch were drawn, and the cause was not isolated
     - M
     - Left to the macro's step
     - agreement at tt
     - Open: 0.50 LSB at tt, four codes differ by one, model gain 2.81 % against 2.71 %
   * - 44
     - The sine at every corner and the transition search were last run on the schematic comparator and switch
     - M
     - Left to the macro's step, to run once on the macro's netlists
     - ``make sine-corners``, ``make transitions``
     - Open
   * - 45
     - Magic reads the fill-block layers back as obstruction, so a block over the core would falsify Cp
     - M
     - The core is extracted with and without the block. On met5 over the DAC, the routes, the comparator and the switches the two agree exactly. On met4 the block cut core_cp from 63.5 to 41.8 fF at tt, so it is not drawn, and signoff/pending lists it as a limit of the tool
     - the two extractions, table below
     - Partly fixed: met5 blocked, met4 open
   * - 46
     - The power deck runs at reltol 1e-3, where half of it moved the total by 8 %, and spends 4.4 of its 8 us in power-down and wake-up
     - M
     - Left to the macro's step
     - power, with its half-tolerance run
     - Open
   * - 47
     - The README put three layout pictures between the block diagram and the results
     - M
     - The results follow the block diagram, and the layout has its own section after them
     - reading the README
     - Fixed
   * - 55
     - At ss_cold c1's move takes top_n from 0.95 to 0.15 V before it settles, and no row reads the top plates' lowest voltage during a conversion
     - M
     - Left to the macro's step
     - static, with the plates' extremes printed
     - Open

The DAC's wiring per unit, the extracted capacitance between each capacitor's
top plate and its bottom-plate net that is not a MIM unit, is given below for
side p (side n is the same to the last digit), read by
``python3 scripts/cdac_wiring.py`` from ``signoff extract signoff/cdac.toml
cdac``. The first column is the layout of commit 0110559, the second that of
this step.

.. list-table::
   :header-rows: 1
   :widths: 12 12 20 20

   * - Capacitor
     - Units
     - First drawing, fF a unit
     - Redrawn, fF a unit
   * - c0
     - 120
     - 0.6929
     - 0.5459
   * - c1
     - 64
     - 0.6865
     - 0.5464
   * - c2
     - 32
     - 0.7145
     - 0.5476
   * - c3
     - 16
     - 0.7196
     - 0.5500
   * - c4
     - 8
     - 0.7805
     - 0.5496
   * - c5
     - 8
     - 0.7153
     - 0.5483
   * - c6
     - 4
     - 0.7233
     - 0.5470
   * - c7
     - 2
     - 0.7191
     - 0.5492
   * - c8
     - 1
     - 0.7950
     - 0.5492
   * - c9
     - 1
     - 0.7784
     - 0.5492
   * - spread
     -
     - 0.1085
     - 0.0042

Each top plate has 23.52 fF to ground in the redrawn DAC (32.21 fF before), 35 aF
to the other top plate and 0.28 fF to every other net but its own bottom plates.
A second extraction with every unit split off as its own net put each unit's
wiring from its row line, shield and pad within 7 aF, the straps left out.

The core was extracted three times for the fill block (``signoff run
signoff/bisalt_core.toml`` on copies of the core's layout). The table below
gives the results.

.. list-table::
   :header-rows: 1
   :widths: 28 36 36

   * - Fill block
     - core_cp at tt, ss_cold and ff_hot, fF
     - C(dp), C(dn), C(xp) and C(xn), fF
   * - on met5, as drawn
     - 63.53, 66.95, 60.75
     - 6.712, 6.712, 8.110, 8.119
   * - none
     - 63.53, 66.95, 60.75
     - 6.712, 6.712, 8.110, 8.119
   * - on met4 and met5
     - 41.78, 44.80, 39.52
     - 6.708, 6.709, 8.110, 8.119

10. Review of the macro and power plan
--------------------------------------

The review of the plan's power, macro and views found the cases of rows 48 to
54 below, and a run of the power bench with the gate netlist's cells extracted
found row 55. Rows 48 to 53 belong to later steps.

.. list-table::
   :header-rows: 1
   :widths: 4 26 4 26 26 14

   * - No.
     - Failing case
     - Sev.
     - Fix or reason for none
     - Test or run
     - State
   * - 48
     - Decision latches opened for the whole step would pass the previous decision to the DAC while the comparator decides (543 against 640 at +0.30 V)
     - S
     - Each latch opened only in the low phase of its own step, cleared from track; a clock-gating check on each AND
     - logic_bench, static, sine
     - Open, for the power step
   * - 49
     - A clock gate costs 82 % of the flip-flop that it stops, and the routed clock tree adds 2 to 3 uW
     - M
     - One gate for the nine wake-up flip-flops, low-phase latches for the decisions, a split per group on the routed netlist
     - the power split on the routed logic
     - Open, for the power step
   * - 50
     - 3 uW of vref power is not explained and is as large as the power deck's tolerance error
     - M
     - Split vref's charge at a confirmed tolerance before changing a driver
     - the split run
     - Open, for the power step
   * - 51
     - macro_power on the extracted macro would bring CI to about 39 minutes
     - M
     - A CPU budget per configuration, the macro's chain first, a shorter power deck
     - CI time of a clean clone
     - Open, for the macro's step
   * - 52
     - The bootstrapped switch's stress bench prints gate voltages only
     - M
     - Drain-source and junction biases too, and a two-step discharge
     - the stress bench at ff_hot
     - Open, for the bootstrapped mode
   * - 53
     - The macro's LVS against the Yosys netlist cannot match the routed logic
     - M
     - LVS against the core's netlist joined with the flow's final netlist
     - the macro's LVS
     - Open, for the macro's step
   * - 54
     - The check of the fill block looked at Cp only
     - M
     - The extractions with and without the block compare C(dp), C(dn), C(xp) and C(xn) within 0.05 fF
     - the two extractions, section 9
     - Fixed: the met5 block leaves all four unchanged; the met4 block would move them by up to 4 aF
   * - 55
     - Power logic without junctions or wire loads: 32.8 uW, first valid after 69 edges, not 81
     - M
     - Cells extracted from the kit's layouts, wire loads fitted to the routed logic
     - power_loaded, power_wake_edges
     - Fixed: 55.3 uW, 81 edges
