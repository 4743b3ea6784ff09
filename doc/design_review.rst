..
   ------------------------------------------------------------
   design_review.rst  review findings and the runs that cover them
   ------------------------------------------------------------

Design review
=============

The plan has had two reviews, both made by reading it and calculating, before
any circuit was simulated. The table below holds every finding, the fix and
the test or run that covers it. Figures are from the schematic, since no block is
drawn yet. Each comes from the whole ``signoff run`` of 2026-12-24 on a clean
clone (the README's results) unless a ``signoff sim`` run at a named corner is
given. Severity is S (serious) or M (minor).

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
     - switch_ron at ss_cold and tt (rows switch_tau, switch_tau_var); static and wakeup at ss_cold
     - Run: tau at most 1.27 ns at ss_cold, 0.55 ns at tt
   * - 2
     - Cp scales the DAC steps but not the input, so the 15/16 points clip near 77 fF at ff_hot
     - S
     - Cp budgeted at 77 fF; switch dummies removed because they made Cp depend on the held voltage
     - frontend bench at every corner (row frontend_cp) prints Cp and alpha; static at ff_hot; sine_tt
     - Run: Cp 43 fF at tt, 42 fF at ff_hot, 46.5 fF at ss_hot
   * - 3
     - Model and transistor gain must agree within 0.34%; cdac alone misses 10 to 35 fF
     - S
     - Model to take its DAC steps from the extracted cdac loaded by the switch and comparator
     - agreement row
     - Open: model and drawn cdac not built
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
     - pd_current with clk stopped; logic testbench with pd and rst_n asserted with clk stopped high and low
     - Run: 13.1 nA at tt; the Icarus reset test row is still open
   * - 6
     - model_mc drew one comparator per sample, so every sample scored 0 or 100%
     - S
     - Banks of unit capacitors and comparators in one deck, 1000 model draws of both
     - model_mc row
     - Open: not built
   * - 7
     - A 1.5 um MIM unit cannot come out of the kit's generator
     - S
     - 2 x 2 um unit, 9.25 fF
     - cdac LVS in the analog configuration
     - Open: cdac not drawn; the schematic uses 2 x 2 um units
   * - 8
     - c0 settling was given all of d1's redundancy
     - M
     - c0 settles within 4 units, offset change within 5 LSB
     - DAC settling run; comparator_cm bench (offset against common mode)
     - Partly run: a ``signoff sim`` of comparator_cm at ss_cold gave an offset change of 0.7 mV from 0.6 to 0.88 V in two mismatch draws; no DAC settling bench yet
   * - 9
     - tau of 30 ns leaves 0.65 LSB of a full-scale step
     - M
     - tau at most 25 ns at ss_cold with the cap-high array and Cp
     - switch_ron (row switch_tau)
     - Run: 1.27 ns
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
     - logic testbench checks one pulse per 16 cycles
     - Run in the Icarus testbench; the logic bench row is still open
   * - 13
     - Power-down current holds only with clk stopped
     - M
     - clk stopped in sleep is an operating condition; the current with clk running is printed
     - pd_current bench prints clock_running_na
     - Run: 4.5 uA with clk running at tt, 6.6 uA at ff_hot
   * - 14
     - LVT gates leak more at ff_hot and droop the held plates
     - M
     - Held-plate droop checked at ff_hot and ss_hot
     - switch_hold (row hold_droop)
     - Run: 0.043 LSB at ff_hot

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
     - Fixed: 0.043 LSB at ff_hot; reverse bias at least 48 mV at ff_hot and 46 mV at ss_hot
   * - 16
     - A tau that varies over the swing distorts a near-Nyquist sine at ss_cold, and a low-frequency model sine hides it
     - S
     - Switch widths set for a tau variation of 0.66 ns at ss_cold. The model's sine is to run at 29/64 of the sample rate
     - switch_ron (row switch_tau_var, at most 1.5 ns) and switch_track at 29/64 of the sample rate (row track_sndr, at least 58 dB) at ss_cold
     - Fixed for the switch: 63.5 dB; the model row is open
