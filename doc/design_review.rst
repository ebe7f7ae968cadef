Design review
=============

The plan was reviewed before any circuit was drawn up. The reviewers saw only the
requirements and the plan, worked concrete cases by hand with the kit's model
coefficients and recomputed the budgets. Nothing was simulated at that stage. The table
keeps every finding with the fix that went into the design and the bench that now covers
it. Where the design later moved away from the fix that was first proposed, the last
column says so.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - R1
     - The ladder termination had no switch. Its top sat one switch drop higher than the
       leg tops, so it took about twice its share. DNL reached +0.6 to +1.4 LSB at 63 to 64
       and every 64-code carry, and INL 1.35 LSB, before mismatch.
     - serious
     - An always-on pfet_01v8_lvt equal to the leg-0 switch, gate on VSS, in the NB well
       (``xwt`` in ikatrim_core).
     - linearity at every corner; it prints the DNL at 0 to 1, 31 to 32 and 63 to 64
   * - R2
     - Keep-alive current returned at the pin clipped below 0.5 V, and keep-alive on the
       servo node made the master and copy cascodes carry different currents, about
       -1.1 LSB of INL near code 140 at ss_cold.
     - serious
     - KA at master A's drain and KA' at the copy's drain, both between the PMOS and its
       cascode, KA at master B's drain likewise, and only a bleed of about 1 uA on NA
       and NB.
     - compliance at 0.2 V; inl at ss_cold; servo_ac at codes 0 and 1023
   * - R3
     - The servo node was drawn on the inverting input. The master inverts, so the loop was
       positive feedback and node A latched high.
     - serious
     - The servo node goes to the non-inverting input, VREF to the inverting one.
     - startup and top at every corner; the planted fault of swapped inputs
   * - R4
     - A single indirect capacitor from the servo node left the master's gate (about 9 pF)
       as a second integrator inside the inner loop, with no margin near 50 MHz.
     - serious
     - The gate line is taken out of the loop by a capacitor from the servo node to the
       gate line, around the master, so that line looks like 1/gm of the master. The
       outer compensation is a lead-lag network on the first stage output. The indirect
       capacitor of the plan was simulated and dropped, see the design notes.
     - servo_ac, both loops, codes 0, 512 and 1023
   * - R5
     - A loop break at the op-amp input leaves the compensation path closed, so a good
       reading there proves nothing.
     - minor
     - Tian's method at the gate line, between each servo output and the gates that it
       drives. Every loop that contains an amplifier crosses that point. The capacitor
       around the master sits on the gate side of the probe.
     - servo_ac; the view at the amplifier input is not built
   * - R6
     - The master-to-copy threshold mismatch bends with the square root of the current,
       which a model linear in branch currents cannot follow.
     - serious
     - The model takes the mirror's transfer, copy against node A's current, at 13 points
       from 3.6 uA to 106 uA, measured in place at each corner and seed, joined by cubic
       Hermite segments.
     - model_agreement at every corner with 8 samples
   * - R7
     - About 115 CPU minutes of simulation in CI, more with a free-running clock.
     - serious
     - Register left out of the DC sweeps, the clock run only around each load, planted
       faults aimed at the top bench at one corner and at the logic bench, and the bench
       times kept in the README.
     - CI's own time; the README's table
   * - R8
     - 0.8 V over 16 Mohm is exactly 0.5 LSB, and the copy also carries KA.
     - minor
     - 32 Mohm budget at 1.0 V on the pin. The cascodes were lengthened to L = 3 for it.
     - compliance at every corner
   * - R9
     - The NA to NB offset is worth 0.18 LSB at code 31, the ladder resistors were too
       small for their carry budget, and the switch drop mismatch was missing.
     - minor
     - Ladder resistors of 1.41 um by 203 um (290 um2), leg-5 switch 5.6 um2. The second
       release's area work took them to 0.69 um by 98.6 um (68 um2): the ladder carry then
       reads 0.063 LSB sigma over 40 seeds at tt, against the 0.075 LSB of the architecture's
       budget (design notes, Area).
     - linearity with 8 samples at every corner
   * - R10
     - The device areas alone add up to 0.043 mm2.
     - minor
     - Area restated as 0.08 to 0.1 mm2 drawn.
     - core area after drawing, not built yet
   * - R11
     - The 256 to 768 step moves 51.2 uA in each master and may slew the servo.
     - watch
     - Settling is measured on the whole circuit.
     - settle at every corner with 4 samples
   * - C1
     - The only configuration is of kind models, so DRC, LVS and the extracted core gate
       nothing, and a miswired ladder tap in the layout would pass CI.
     - serious
     - A configuration of kind analog for ikatrim_core, with DRC, LVS and the dnl, inl and
       compliance rows on the whole DAC with the extracted core put back.
     - signoff/ikatrim_core.toml (DRC, LVS, dnl_core on the extracted core); the core's
       layout key in signoff/ikatrim.toml
   * - C2
     - Mismatch draws are made per instance in netlist order, so a block bench alone and
       the whole DAC with the same seed describe different samples.
     - serious
     - Every parameter of the model is measured in one deck, benches/model_blocks.sp, that
       wires the converter's blocks in their own order with the extracted core, with
       ammeters between them, so a seed draws the same mismatch as in the linearity sweep
       (design notes, Real-number model). ikatrim_dac puts the register after the
       converter for the same reason.
     - model_agreement at every corner with 8 samples

Second review
-------------

The first landed circuit was read as a whole and its waveforms were looked at, the whole
circuit was run at six crossings of the ranges, and the limits and mode changes were worked
by hand. Its findings and what was done:

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - S1
     - Settling (3.35 us) and start-up (20.8 us) at ss_cold were slew-limited: 0.26 uA
       reached the capacitor around the master through 1.5 Mohm, and a lead-lag doublet
       near 1.3 us was left in the loop.
     - serious
     - The servo was rebuilt. Its first stage drives the gate line as a current, 6.4 uA
       either way at any level, and the master with its Miller capacitor is the loop's one
       integrator, with no doublet below a few MHz (design notes, Servo loop).
     - settle and startup at every corner with 4 samples, and at the crossings; the worst
       step is plotted in the design notes
   * - S2
     - The settle bench could not see servo B's share: 287 to 799 settled in 2.59 us at tt.
     - serious
     - S1's fix. The settle bench steps 256 to 768, 768 to 256, 287 to 799 and 799 to 287
       in one run and prints the worst.
     - the row settling_steps (2 us, every corner, 4 samples)
   * - S3
     - Compliance missed at ff and fs, 105 C, 1.62 V (0.59 and 0.60 LSB): the VCP replica
       followed the resistor corner and the copy stack gave about 14 Mohm.
     - serious
     - Masters and copy at W/L 316 with the same area, a longer copy cascode, and a divider
       that holds the VCP replica's drop near 0.35 V at 1.62 V.
     - the row compliance_low_supply (1.62 V, every corner, 8 samples); compliance at the
       crossings
   * - S4
     - The NA - NB offset was over its budget, 0.8 to 0.9 mV sigma by hand (0.39 mV
       simulated over 30 seeds).
     - serious
     - The rebuilt first stage keeps the lvt devices out of the signal path with degenerated
       sources; the budget with every device is in the design notes. Referencing servo B to
       NA met the row (0.323 mV) but was taken out. With 600 um2 fold sources the row read
       0.418 mV; at W 120 L 20 (2400 um2) it reads 0.336 mV over the same 30 seeds.
     - the offset bench; the row offset_sigma (30 seeds at tt, 0.375 mV)
   * - S5
     - A 1.5 Mohm resistor inside the loop was simulated with its capacitance at its ends
       only.
     - serious
     - The rebuilt loop has no resistor above 200 kohm in its path: the largest are the
       degeneration resistors of the fold sources and of the first stage's nfet mirror,
       about 47 kohm each at tt, and 0.7 kohm is in series with the Miller capacitor. Both servos
       take VREF directly.
     - servo_ac; the servo's netlist
   * - S6
     - The servo was one gain stage, a follower and a resistor.
     - serious
     - First stage in ikatrim_servo, master as second stage, Miller capacitor from the servo
       node to the gate line (design notes, Servo loop).
     - servo_ac; the servo's netlist
   * - S7
     - The gate-line probe did not cross the master's local loop through its capacitor.
     - minor
     - A second Tian view between each master's cascode drain and its servo node, with the
       Miller capacitor on the node's side. Its open loop holds one right-half-plane pole,
       which loopgain.tcl counts (design notes, Two loop views).
     - servo_ac; pm_min_deg is the worst of both views
   * - S8
     - Every point of a DC sweep fell back to gmin stepping.
     - performance
     - The cause was ngspice's HSPICE compatibility, in which the kit is read: it solves each
       ``.dc`` point as a new operating point, and ``noopiter`` made that gmin stepping at
       once. One event-driven bridge in each DC-sweep deck makes ngspice start every point
       from the one before, with ``reltol=1e-6 vntol=1e-10`` so that no point stops short.
       All 1024 codes at tt agree with the sweep that solved each point afresh within
       1.9e-13 A; a sweep of the whole DAC, decoder included again, takes about a minute
       in place of about 18 (design notes, Every DC point was a new operating point). A
       clean-clone CI run took 1412 s on 8 cores, planted faults included.
     - the README's timing table; CI's own time
   * - S9
     - The PB half cell of the bias is in triode at sf and -20 C, so the servo current is
       about 2 % low.
     - minor
     - Left as it is: 2 % moves the first stage's gm and slew by 2 %, and no figure depends
       on it more closely.
     - servo_ac, settle and startup at the sf, -20 C, 1.62 V crossing

Third review
------------

The code register, the real-number model and CI time went to a reviewer who had no part in
them, with the requirements, the plan and the project's files. The reviewer worked the
register's sequences, the model's equations against the circuit and the count of CI's runs,
and made short scratch runs (one bench at one corner) for each finding. Not checked in that
review: reset release near a clock edge, loads on consecutive edges or a free-running clock
on transistors, supply bounce, the model at more seeds than a few, layout, servo margins,
noise, and the records and plots configurations.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - T1
     - The copy's output conductance was taken with the pin at 1.006 V and 1.106 V, outside
       its range, where the copy stack is squeezed at 1.62 V. At ss_cold the model then read
       1.52 LSB between 0.2 V and 1.0 V on the pin at code 1023, against 0.21 LSB from the
       compliance bench, and printed an output resistance of 5.3 Mohm.
     - serious
     - The conductance is now the chord from about 0.2 V to 1.0 V on the pin at code 1023
       (benches/model_blocks.sp), and the model bench prints the spread it implies
       (``compliance_lsb``) beside its other figures. The linearity sweep, whose pin stays
       near 0.9 V to 1.0 V, moves by less than 1e-5 LSB either way.
     - model bench; its compliance_lsb against compliance.fs_change_lsb
   * - T2
     - The model bench adds 24 runs of a block bench and a full sweep, about 4400 CPU-s;
       30 minutes on 8 cores was estimated to hold only with no margin.
     - serious
     - Measured rather than trimmed: CI on a clean clone of commit 1f37301 took 1440 s on
       8 cores, planted faults included (the model's 24 runs about 3800 CPU-s of about
       9700), and a second run of the same sources 1735 s, within 30 minutes with little
       margin. The top, settle and startup benches had become about 2.5 times cheaper with
       a 50 ns maximum step, and the linearity sweep about 1.6 times with Gray order, which
       made room for it. The 2-core time is an estimate from the run times, about 85
       minutes.
     - CI's own time; the README's table
   * - T3
     - The flow's slow corner was ss at 100 C, but at 1.60 V the cells are slower at -40 C
       (setup slack 2.03 ns against 2.42 ns on the routed netlist).
     - minor
     - The slow corner is ss_n40C_1v60 (flow/config.mk).
     - flow_slack
   * - T4
     - The flow resizes the branch drivers (buf_4) and the register's muxes (mux2_4), so the
       routed logic is not the netlist that the transistor benches simulate, and the two
       gates of a pair do not move together: both switches are on for about 0.1 ns when a
       branch joins NA, and neither for up to 0.1 ns when it leaves.
     - minor
     - Left as it is, with the comments corrected: the charge that goes astray is about
       12.8 uA x 0.1 ns, 1.3 fC, one LSB for 13 ns against a settling window of 2 us. The
       benches simulate the project's own synthesis (build/logic).
     - settle and top, which load codes through that netlist
   * - T5
     - top, settle and startup placed their drive buffers ahead of the DAC, so a seed drew a
       different mismatch in them than in linearity and the model.
     - minor
     - The DAC now comes first in those decks, as the note in ikatrim_dac says.
     - the decks' instance order
   * - T6
     - The README still listed the model, logic and flow as not built and gave the old
       ports, bench table and CI time.
     - minor
     - Brought up to date from CI's run.
     - the README
   * - T7
     - The model is static: after a 256 to 768 load at ss_cold the pin is still 1.5 LSB off
       at 1 us, while the model is final at once.
     - watch
     - The datasheet says so, and gives the settling from the transistor benches.
     - settle

These held up: the pin stays below the zero-code current while RST_N is held low through the
supply ramp (2.5 to 2.9 uA at the three corners); a release with LOAD low leaves code 0;
RST_N reaches every flip-flop within 3 ps of the others; D and LOAD move within the flow's
budget in every bench; the logic bench catches its planted fault; the model agrees with the
sweep within 0.004 LSB at another seed, so the block bench and the sweep draw the same
mismatch; the ladder's superposition, the offsets against each node's own current and the
mirror's Hermite transfer; the offset's share at code 31, about 0.03 LSB.

Fourth review: the second release's plan
----------------------------------------

The plan for the second release went to one reviewer with the specification, the plan and
the first release's netlists, who worked by reading and hand calculation. Two faults were
found after that on the first release by benches outside the project's own (U8, U9), and a
fifth review of supply rejection, large steps and power-down added U10 to U14. The table
keeps them together with what was built; the figures of the last column are in the design
notes and the datasheet, each with its run.

.. list-table::
   :header-rows: 1
   :widths: 5 30 9 32 24

   * - No.
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - U1
     - A bleed replica at the copy's drain would leave the copy's cascode in weak inversion
       at a different current from the master's, an INL bow of about -0.4 to -1.2 LSB at
       codes 50 to 200.
     - serious
     - No replica. The zero-code output stays and is given per corner with its spread.
     - linearity at every corner; top prints ``zero_code_ua``; ``make zero-code``
       (doc/zero_code_records.rst)
   * - U2
     - EN wake-up drags NA down through the Miller capacitor, and the master's extra charge
       reaches the pin as an excursion above final.
     - serious
     - Measured and given. A dump path at the copy's drain was tried (commit 3316601) and
       taken out (d620c0b): it powered up holding the pin at zero and its release spike was
       larger. An EN switch in each Miller path was tried (3e592e3) and taken out (0217cd2):
       the open plate leaked back and the excursion grew. The excursion stands, well above
       1 LSB (design notes, Power-down).
     - startup, supply ramp and EN wake-up at every corner, ``wake_excursion_lsb``
   * - U3
     - The VCP divider draws about 20 uA with EN low.
     - serious
     - A header pfet at the divider's top, gated by PB, which power-down takes to VDD.
     - power_down at every corner; rows off_supply_current and off_supply_current_hot
   * - U4
     - A replica's residual leaves about 4 % of copies above 1 uA at code 0.
     - serious
     - Moot: no replica (U1).
     - none
   * - U5
     - The planned outline needs 65 % device fill; the first release's core had 25 %.
     - serious
     - Area work built: the mismatch-contribution table moved area to where matching needs
       it, the four blocks hold 73,400 um2 of devices against the first release's 100,600,
       and the core is redrawn compactly without a ring around every unit resistor (design
       notes, Area; doc/layout.rst). The macro is not built yet.
     - the core's area from its sign-off run (ikatrim_core.area_um2); signoff/pending, macro
   * - U6
     - Floating NA and NB couple up above VDD on power-down entry.
     - minor
     - NA and NB are pulled to VDD (not to VREF, see U14) by pfets in ikatrim_power while
       EN is low.
     - power_down prints NA and NB with EN low
   * - U7
     - The leaf rows are weaker than the plan's budgets.
     - minor
     - The leaves' configurations are not built yet.
     - signoff/pending, servo_drawn, mirror_drawn and bias_drawn
   * - U8
     - 50 mV of VDD ripple at 20 MHz moved the pin's mean by 3.0 LSB at tt and 14.5 LSB
       at ss_cold, with 290 to 400 LSB of ripple.
     - serious
     - On the project's bench, which extrapolates over two time steps, the first release
       moves the mean by at most 0.49 LSB (ff_hot, nominal sample). The 3.0 and 14.5 LSB
       are what a single run near 1 ns reads; how they were taken is not known here. 3.2 pF from gate line A to VDD cuts the 20 MHz ripple by
       about a sixth. A copy gate filter with caps on NA and gate line A cut it tenfold
       (d9390ca) but failed the settling rows and was taken out (a13824f). The tenfold cut
       is not reached (design notes, Supply rejection).
     - supply_rejection at every corner; row ripple_shift
   * - U9
     - 1023 to 0 cut the copy off for about 3.8 us and settled after 7.1 us.
     - serious
     - ikatrim_clamp on each servo node, about 57 mV above VREF, sinks the master's excess
       to VSS.
     - settle's steps 768 to 0, 0 to 1023 and 1023 to 0; row settling_large
   * - U10
     - With only the copy's gate filtered, the master still rectifies its ripple and the
       loop's correction lands on the pin.
     - serious
     - Confirmed by simulation: the filter alone moved the mean by -5.5 LSB at tt. No copy
       filter is built, so master and copy rectify alike.
     - supply_rejection at codes 768 and 1023, every corner
   * - U11
     - One filter pole falls short of a tenfold cut, and VCP's divider leaves a ripple path.
     - serious
     - The two-section filter and 5 pF from VCP to VDD were built with U8's filter and taken
       out with it; without the filter VCP's cap moved no figure. The tenfold cut is not
       reached.
     - supply_rejection, ``pp_768_20mhz_lsb`` and ``pp_1023_20mhz_lsb``
   * - U12
     - Compensation referenced to VDD makes two integrators.
     - serious
     - Option dropped; the Miller capacitors stay on the gate lines.
     - servo_ac
   * - U13
     - 1023 to 0 lifts NA by 0.17 V to 0.19 V and only the bleed pulls it back.
     - serious
     - The clamp of U9.
     - settle's large steps under settling_large
   * - U14
     - NA and NB clamped to VREF while asleep would hold the Miller capacitors between VDD
       and a shared VREF and inject VDD ripple into it.
     - serious
     - NA and NB go to VDD while asleep, so the Miller capacitors see no VREF.
     - shared_vref (``make shared-vref``, outside CI), two copies on one VREF through
       1 kohm, one asleep
