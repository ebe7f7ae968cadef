ikatrim datasheet
=================

ikatrim is a 10-bit current-output trim DAC for bias and clock-tuning points on a processor
die, in SKY130 (sky130A). A code loaded into its register sets the pin current to code x
100 nA, 0 to 102.3 uA, plus a zero-code current of about 3.7 uA (37 LSB, run Z, Zero-code
output below), into a pin that the load holds anywhere from 0.2 V to 1.0 V. It runs from one
1.62 V to 1.98 V supply over -20 C to 105 C and is monotonic and matched without trim. The
LSB is IREF/128, so the full scale follows the reference current.

The array steers each branch to one of two nodes, NA and NB, which two servo loops hold at
VREF. The ladder and the array's drains therefore never see the pin. A cascoded copy of
servo A's master delivers node A's current to the pin.

::

               CLK LOAD RST_N  D[9:0]
                     │
             ikatrim_ctrl (10-bit register, reset to code 0)
                     │ CODE[9:0]
             ikatrim_decode ── SW_A_N[13:0], SW_B_N[13:0]
                     │
    VDD ─┬── master A ── copy ── cascode ── IOUT          master B ── NB
         │      │ servo A (NA = VREF)                         │ servo B (NB = VREF)
         │     NA ──────────── ikatrim_core ───────────────── NB
         │          7 units, middle branch, R-2R ladder, 14 switch pairs
         └── ikatrim_bias ── IREF 12.8 uA in, VREF 1.0 V in

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - VDD, VSS
     - supply
     - 1.62 V to 1.98 V
   * - IOUT
     - output
     - code x 100 nA plus the zero-code current, into 0.2 V to 1.0 V
   * - IREF
     - input
     - 12.8 uA into the IP; the LSB is IREF/128
   * - VREF
     - input
     - servo set point, 1.0 V, draws no DC current
   * - D[9:0]
     - input
     - code, 1.8 V CMOS, taken on a rising edge of CLK while LOAD is high
   * - LOAD
     - input
     - load enable, sampled on the rising edge of CLK
   * - CLK
     - input
     - register clock, 100 MHz at most; it may stop between loads
   * - RST_N
     - input
     - asynchronous reset, active low, clears the register to code 0
   * - EN
     - input
     - enable, active high; low powers the analog blocks down and the register keeps its code

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - quantity
     - range
   * - supply VDD
     - 1.62 V to 1.98 V
   * - temperature
     - -20 C to 105 C
   * - pin voltage
     - 0.2 V to 1.0 V
   * - IREF
     - 12.8 uA
   * - VREF
     - 1.0 V
   * - CLK
     - 100 MHz at most

Register timing
---------------

The register takes D on a rising edge of CLK while LOAD is high. Its outputs move 0.6 to
0.8 ns after the edge, and the decoder passes the code on to the switch drives. D and LOAD must be stable from 4 ns before the edge
to 0.2 ns after it, which is the budget that the logic's stock OpenROAD flow closes at its
slow and fast corners with a 5 % derate. RST_N low clears the register at once. Release it
while LOAD is low: the register then holds code 0 however close the release comes to a
clock edge. At power-up, hold RST_N low until VDD is up; the pin then carries the zero-code
current until the first load.

A typical load, as the benches drive it:

.. list-table::
   :header-rows: 1

   * - time from the loading edge
     - event
   * - -5 ns
     - D and LOAD change (on the falling edge before)
   * - 0
     - rising edge of CLK with LOAD high: the register takes D
   * - 0.6 to 0.8 ns
     - the register's outputs move, then the decoder's
   * - +5 ns
     - LOAD falls; CLK may stop
   * - up to 1.42 us at tt, ss_cold and ff_hot, and within 2 us over the operating conditions
     - the pin current is within 0.5 LSB of its final value (worst sample, ff_hot, run R; 1.77 us
       at ss, 105 C, 1.62 V with high resistors, nominal sample, run C)

Results
-------

Every row of the specification and of the project's own, from CI's run of commit 861e45c
(run R below), with the worst mismatch sample at the worst corner of tt, ss_cold (ss,
1.62 V, -20 C, high resistors) and ff_hot (ff, 1.98 V, 105 C, low resistors). "Extracted"
means the core extracted from its layout and the other blocks as schematics with junction
areas and estimated wire loads; signoff's tables call this "on the schematic" because not
every block is drawn.

.. list-table::
   :header-rows: 1
   :widths: 28 10 14 12 14 14

   * - row
     - limit
     - worst
     - margin
     - where
     - from
   * - DNL, 8 samples at each corner
     - 0.5 LSB
     - 0.30 LSB
     - 0.20 LSB
     - ss_cold sample 2
     - extracted
   * - INL, 8 samples
     - 1 LSB
     - 0.46 LSB
     - 0.54 LSB
     - ss_cold sample 8
     - extracted
   * - INL, stretch, 8 samples
     - 0.5 LSB
     - 0.46 LSB
     - met, printed only
     - ss_cold sample 8
     - extracted
   * - compliance, pin 0.2 V to 1.0 V at code 1023, 8 samples
     - 0.5 LSB
     - 0.21 LSB
     - 0.29 LSB
     - ss_cold sample 6
     - extracted
   * - compliance with VDD at 1.62 V (project row), 8 samples
     - 0.5 LSB
     - 0.30 LSB
     - 0.20 LSB
     - ff_hot at 1.62 V, sample 6
     - extracted
   * - compliance to 1.1 V at 1.62 V, stretch, 8 samples
     - 0.5 LSB
     - 0.71 LSB
     - missed, printed only
     - ff_hot at 1.62 V, sample 2
     - extracted
   * - phase margin, both loops, both views, 4 samples
     - 60 deg
     - 63.3 deg
     - 3.3 deg
     - tt sample 1
     - extracted
   * - settling 256 to 768, 4 samples
     - 2 us
     - 1.42 us
     - 0.58 us
     - ff_hot sample 4
     - extracted
   * - settling, worst of four steps (project row)
     - 2 us
     - 1.42 us
     - 0.58 us
     - ff_hot sample 4
     - extracted
   * - settling, worst of 768 to 0, 0 to 1023 and 1023 to 0 (project row), 4 samples
     - 2 us
     - 1.76 us
     - 0.24 us
     - ff_hot sample 1
     - extracted
   * - supply current at code 1023
     - 0.7 mA
     - 0.393 mA
     - 0.307 mA
     - tt
     - extracted
   * - transfer error, zero-code current removed, at tt, codes loaded through the register
     - 1 %
     - 0.05 %
     - 0.95 %
     - tt
     - extracted
   * - transfer error, zero-code current removed, 4 samples
     - 2 %
     - 0.43 %
     - 1.57 %
     - ss_cold sample 3
     - extracted
   * - start-up to code 768, supply ramp and EN wake-up, 4 samples
     - 20 us
     - 12.0 us
     - 8.0 us
     - ss_cold sample 4
     - extracted
   * - supply current with EN low at tt (project row), 2 samples
     - 1 uA
     - 0.027 uA
     - 0.973 uA
     - tt sample 2
     - extracted
   * - supply current with EN low at ff_hot (project row), 2 samples
     - 10 uA
     - 0.223 uA
     - 9.78 uA
     - ff_hot sample 2
     - extracted
   * - pin current with EN low (project row), 2 samples
     - 0.1 uA
     - 29 pA
     - 0.1 uA
     - ff_hot sample 2
     - extracted
   * - mean shift, 50 mV of VDD ripple at 1 and 20 MHz (project row), 2 samples
     - 0.5 LSB
     - 0.25 LSB
     - 0.25 LSB
     - ff_hot sample 1
     - extracted
   * - NA - NB offset, sigma over 30 seeds (project row)
     - 0.375 mV
     - 0.271 mV
     - 0.104 mV
     - tt
     - extracted
   * - model against transistors, all codes, 8 samples
     - 0.2 LSB
     - 0.019 LSB
     - 0.181 LSB
     - ss_cold sample 8
     - model and extracted
   * - logic testbench failures
     - 0
     - 0
     - 
     - RTL and model
     - Icarus
   * - unknown outputs after reset
     - 0
     - 0
     - 
     - RTL and model
     - Icarus
   * - worst slack of the logic, slow and fast corners, 5 % derate
     - 0 ns
     - 0.32 ns
     - 0.32 ns
     - the flow's corners
     - routed logic
   * - routing and design-rule violations of the logic
     - 0
     - 0
     - 
     - after detailed routing
     - routed logic
   * - DNL of the core alone, NA and NB held, 8 samples
     - 0.5 LSB
     - 0.23 LSB
     - 0.27 LSB
     - ff_hot sample 6
     - extracted

Runs:

- R: ``signoff run signoff/ikatrim.toml`` and ``signoff run signoff/ikatrim_core.toml`` in
  ``.ci/run`` on a clean clone of commit 861e45c, HOME empty, 8 cores, 516 s, 2026-12-25.
- M: ``make records`` at commit b15ca55 (doc/linearity_records.rst).
- P: ``make datasheet-plots`` at commit b15ca55, nominal sample (the curves below, and the
  response from VDD to the pin).
- F: ``signoff sim signoff/ikatrim.toml BENCH --corner C --samples 0 -j 1`` for top,
  settle, servo_ac, startup, power_down, supply_rejection and compliance at tt, ss_cold and
  ff_hot, on the sources of commit fb47492, nominal sample, outside CI, 2026-12-25.
- V: the command of ``make shared-vref`` at commit 50f3acb, its three corners run side by
  side.
- Z: ``make zero-code`` at commit b15ca55 (doc/zero_code_records.rst).
- C: ``signoff sim signoff/crossings/ikatrim_crossings.toml settle --corner ss_hot_high_res
  --samples 0 -j 1`` (ss, 105 C, 1.62 V, high resistors) on the sources of commit e7e6c6f,
  nominal sample, outside CI, 2026-12-25.

The circuits are the same in all of these commits; those after fb47492 change documents,
tests, the contribution scripts and comments only.

Over 100 seeds at each corner (run M, the model) no sample misses DNL or INL. The worst INL
is 0.508 LSB at tt, 0.545 LSB at ss_cold and 0.497 LSB at ff_hot, against 1 LSB; the first
release read 0.919, 0.998 and 0.842 LSB on the same bench. The worst DNL is 0.318 LSB.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - from
   * - zero-code output (the bleed), every linearity sweep
     - 3.23 uA to 4.14 uA
     - R, linearity, 8 samples at each corner
   * - supply current at code 1023, tt
     - 0.393 mA
     - R, top
   * - core area as drawn
     - 0.041 mm2 (41,477 um2)
     - R, ikatrim_core
   * - output noise density at code 512, tt
     - 24.6 pA/sqrt(Hz) at 1 kHz, 10.7 at 10 kHz, 8.1 at 100 kHz, 11.6 at 1 MHz
     - P, benches/noise.sp
   * - output noise density at code 1023, tt
     - 36.2 pA/sqrt(Hz) at 1 kHz, 16.0 at 10 kHz, 12.5 at 100 kHz, 18.5 at 1 MHz
     - P, benches/noise.sp

Large steps and the carry
~~~~~~~~~~~~~~~~~~~~~~~~~

Codes loaded through the register, pin through 1 kohm to 0.9 V with 2 pF, nominal sample,
run F. The settling time is to 0.5 LSB of final. The excursion is the largest distance from
final once the pin has reached it, or beyond the old level before that. The glitch area is
the integral of the distance from final up to the settling time.

.. list-table::
   :header-rows: 1

   * - step
     - tt
     - ss_cold
     - ff_hot
   * - 768 to 0, settling / excursion
     - 1.37 us / 37 LSB
     - 1.38 us / 40 LSB
     - 1.51 us / 33 LSB
   * - 0 to 1023
     - 1.65 us / 65 LSB
     - 1.66 us / 60 LSB
     - 1.72 us / 60 LSB
   * - 1023 to 0 (and reset)
     - 1.49 us / 38 LSB
     - 1.47 us / 41 LSB
     - 1.65 us / 32 LSB
   * - 512 to 511, excursion / area / settling
     - 30 LSB / 0.70 LSB x us / 0.074 us
     - 27 LSB / 0.57 LSB x us / 0.052 us
     - 28 LSB / 0.77 LSB x us / 0.083 us
   * - 511 to 512
     - 35 LSB / 0.83 LSB x us / 0.081 us
     - 33 LSB / 0.69 LSB x us / 0.052 us
     - 33 LSB / 0.93 LSB x us / 0.100 us

Over four mismatch samples the worst of the three large steps is 1.76 us at tt, ss_cold and
ff_hot (ff_hot sample 1, run R), against the 2 us of the project's row settling_large. The
reset was not simulated on its own; it clears the register, and the switches then move as on
a load of code 0. At ss, 105 C, 1.62 V with high resistors the large steps 0 to 1023 and 1023
to 0 and the reset take longer than the 2 us of settling_large (2.18 us and 2.03 us, nominal
sample, run C).

The noise figures are an estimate from ngspice's ``.noise`` at the operating point, with
the logic static and the pin held through 1 kohm: ngspice has no periodic noise analysis,
and its devices are silent in a transient.

The model is static. It gives the final pin current of a code at once, while the circuit
takes up to 1.42 us at tt, ss_cold and ff_hot to settle within 0.5 LSB after a load (row
settling), and up to 1.76 us at tt, ss_cold and ff_hot after a step that empties a servo
node (run R).

Power-down
----------

EN low takes the supply current to leakage and the pin current to zero while the register
keeps its code. The reference may keep driving IREF, which is then sunk to VSS inside the IP.
After EN rises the pin first carries nothing for 1.7 to 2.7 us (ff_hot to ss_cold, run F),
while IREF recharges the array's bias, then overshoots its final current for a few microseconds before it settles.
A system that needs a clean pin current should wait out the wake-up time below.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
   * - supply current with EN low
     - 0.027 uA
     - 0.022 uA
     - 0.215 uA
   * - pin current with EN low
     - 1.0 pA
     - 0.73 pA
     - 29 pA
   * - EN high until the pin stays within 0.5 LSB, code 768
     - 9.0 us
     - 11.8 us
     - 7.9 us
   * - largest pin current above final after EN rises, code 768
     - 324 LSB
     - 569 LSB
     - 742 LSB

These come from run F (power_down and startup benches), nominal sample, with the core
extracted. The wake-up time is the startup bench's.

Supply rejection
----------------

VDD feeds the IP alone, with 50 mV of sine ripple; the reference current, VREF and the
code buffers are on a quiet supply. The mean shift is the pin's mean over whole ripple
periods against its mean before the ripple, extrapolated to zero time step from two runs.
Run F, nominal sample, with the core extracted.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
   * - mean shift, worst of codes 768 and 1023 at 1 MHz and 20 MHz
     - 0.04 LSB
     - 0.07 LSB
     - 0.01 LSB
   * - peak-to-peak at 1 MHz, codes 768 / 1023
     - 86 / 89 LSB
     - 76 / 77 LSB
     - 79 / 85 LSB
   * - peak-to-peak at 20 MHz, codes 768 / 1023
     - 342 / 423 LSB
     - 398 / 491 LSB
     - 272 / 340 LSB
   * - VDD to pin current at code 1023, 1 MHz / 20 MHz
     - 94 / 433 uA/V
     - 76 / 509 uA/V
     - 89 / 344 uA/V

The project's row ripple_shift holds the mean shift at 0.5 LSB over two mismatch samples at
each corner; its worst is 0.25 LSB at ff_hot sample 1 (run R). The ripple itself is not held: above the loop's
crossover near 0.5 MHz, VDD's ripple reaches the pin, so a load that must not see it needs
its own filter. A tenfold cut of the 20 MHz ripple was an aim of this release and is not
reached (design notes, Supply rejection).

With two copies on one VREF fed through 1 kohm, one asleep and one at code 768, and 50 mV of
20 MHz ripple on VDD, the active copy's mean moves by -0.27, 0.17 and -0.39 LSB and its pin
ripples by 346, 396 and 274 LSB peak to peak at tt, ss_cold and ff_hot; VREF itself ripples
by 19.9 to 26.8 mV, which the active copy's own gates put there (run V). A sleeping copy
holds its Miller capacitors at VDD and adds nothing that these figures can tell.

.. image:: plots/supply_rejection_tt.png

Response from VDD to the pin current at tt, codes 0, 512 and 1023 (``make
supply-rejection-plot``, part of run P).

Zero-code output
----------------

At code 0 the pin still carries the bleed that keeps servo node A's master conducting, a few
microamperes. It is not cancelled: a replica of the bleed at the copy's drain was planned and
dropped, since it bowed the INL at low codes (design review, row U1). A load that needs
zero current at code 0 should set EN low instead.

.. list-table::
   :header-rows: 1

   * - zero-code current, 100 seeds (run Z)
     - tt
     - ss_cold
     - ff_hot
   * - mean
     - 3.719 uA
     - 3.992 uA
     - 3.423 uA
   * - sigma
     - 0.101 uA
     - 0.117 uA
     - 0.088 uA
   * - lowest to highest
     - 3.444 to 3.928 uA
     - 3.674 to 4.250 uA
     - 3.186 to 3.598 uA
   * - nominal sample (run F, top)
     - 3.726 uA
     - 4.000 uA
     - 3.429 uA


Curves
------

All curves are from run P, nominal sample, with the core extracted.

.. image:: plots/transfer_tt.png

Pin current against code at tt, the model as a line with the transistor sweep on top.

.. image:: plots/linearity_tt.png
.. image:: plots/linearity_ss_cold.png
.. image:: plots/linearity_ff_hot.png

DNL and INL at the three corners, model and transistor sweep.

.. image:: plots/compliance_ff_hot.png

Full-scale current against pin voltage at ff_hot, at its own supply and at 1.62 V, where the
copy stack has the least headroom.

.. image:: plots/loopgain_ff_hot.png

Loop gain and phase of both servos at the gate line, at ff_hot, where the phase margin is
lowest, at codes 0 and 1023.

.. image:: plots/settle_256_768_ss_cold.png

The 256 to 768 step at ss_cold with the servo nodes and gate lines (``make plots``).

.. image:: plots/noise_tt.png

Output noise density at codes 512 and 1023, tt (estimate, as above).

.. image:: ikatrim_core_layout.png
   :width: 60%

The drawn core (doc/layout.rst).
