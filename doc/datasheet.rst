ikatrim datasheet
=================

ikatrim is a 10-bit current-output trim DAC for bias and clock-tuning points on a processor
die, in SKY130 (sky130A). A code loaded into its register sets the pin current to code x
100 nA, 0 to 102.3 uA, plus a small zero-code current, into a pin that the load holds
anywhere from 0.2 V to 1.0 V. It runs from one 1.62 V to 1.98 V supply over -20 C to 105 C and
is monotonic and matched without trim. The LSB is IREF/128, so the full scale follows the
reference current.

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
   * - up to 1.30 us
     - the pin current is within 0.5 LSB of its final value (worst sample, ss_cold)

Results
-------

Every row of the specification, from CI's run of commit 1f37301 (run R below), with the
worst mismatch sample at the worst corner of tt, ss_cold (ss, 1.62 V, -20 C, high
resistors) and ff_hot (ff, 1.98 V, 105 C, low resistors). "Extracted" means the core
extracted from its layout and the other blocks as schematics with junction areas and
estimated wire loads; signoff's tables call this "on the schematic" because not every block
is drawn.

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
     - 0.28 LSB
     - 0.22 LSB
     - tt sample 3
     - extracted
   * - INL, 8 samples
     - 1 LSB
     - 0.73 LSB
     - 0.27 LSB
     - ff_hot sample 8
     - extracted
   * - INL, stretch, nominal sample
     - 0.5 LSB
     - 0.28 LSB
     - 0.22 LSB
     - ff_hot
     - extracted
   * - compliance, pin 0.2 V to 1.0 V at code 1023, 8 samples
     - 0.5 LSB
     - 0.23 LSB
     - 0.27 LSB
     - ss_cold sample 5
     - extracted
   * - compliance with VDD at 1.62 V (project row), 8 samples
     - 0.5 LSB
     - 0.34 LSB
     - 0.16 LSB
     - ff_hot at 1.62 V, sample 5
     - extracted
   * - compliance to 1.1 V at 1.62 V, stretch
     - 0.5 LSB
     - 0.79 LSB
     - missed, printed only
     - ff_hot at 1.62 V
     - extracted
   * - phase margin, both loops, both views, 4 samples
     - 60 deg
     - 66.9 deg
     - 6.9 deg
     - ff_hot sample 2
     - extracted
   * - settling 256 to 768, 4 samples
     - 2 us
     - 1.30 us
     - 0.70 us
     - ss_cold sample 4
     - extracted
   * - settling, worst of four steps (project row)
     - 2 us
     - 1.30 us
     - 0.70 us
     - ss_cold sample 4
     - extracted
   * - supply current at code 1023
     - 0.7 mA
     - 0.375 mA
     - 0.325 mA
     - tt
     - extracted
   * - transfer error at tt, codes loaded through the register
     - 1 %
     - 0.27 %
     - 0.73 %
     - tt
     - extracted
   * - transfer error, 4 samples
     - 2 %
     - 0.79 %
     - 1.21 %
     - ss_cold sample 4
     - extracted
   * - start-up to code 768, 4 samples
     - 20 us
     - 12.0 us
     - 8.0 us
     - ss_cold sample 1
     - extracted
   * - NA - NB offset, sigma over 30 seeds (project row)
     - 0.375 mV
     - 0.336 mV
     - 0.039 mV
     - tt
     - extracted
   * - model against transistors, all codes, 8 samples
     - 0.2 LSB
     - 0.013 LSB
     - 0.187 LSB
     - ss_cold sample 4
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
     - fast hold
     - routed logic
   * - routing and design-rule violations of the logic
     - 0
     - 0
     - 
     - after detailed routing
     - routed logic
   * - DNL of the core alone, NA and NB held, 8 samples
     - 0.5 LSB
     - 0.27 LSB
     - 0.23 LSB
     - ff_hot sample 1
     - extracted

Runs:

- R: ``signoff run signoff/ikatrim.toml`` and ``signoff run signoff/ikatrim_core.toml`` in
  ``.ci/run`` on a clean clone of commit 1f37301, HOME empty, 2026-12-24.
- M: ``make records`` at commit d53c306 (doc/linearity_records.rst).
- P: ``make datasheet-plots`` on the sources of commit 1b7a8cc, nominal sample (the curves
  below). The model's output conductance has been taken across the pin's range since then,
  which moves its sweep by less than 1e-5 LSB.
- S: ``signoff sim signoff/ikatrim.toml BENCH --corner C --samples 0 -j 1`` for settle
  (also with ``--samples 4``) and top at tt, ss_cold and ff_hot, on the circuit of commit
  abde67a with the node clamps, run outside CI. The other rows have not been rerun in CI
  with the clamps.

Over 100 seeds at each corner (run M, the model) no sample misses DNL or INL, but the worst
INL comes close: 0.998 LSB at ss_cold, 0.919 LSB at tt and 0.842 LSB at ff_hot, against 1 LSB.
The worst DNL is 0.353 LSB. INL is the figure with the least margin on a large population.

Other figures
-------------

.. list-table::
   :header-rows: 1

   * - quantity
     - value
     - from
   * - zero-code output (the bleed)
     - 3.16 uA to 4.15 uA
     - R, linearity, every sample
   * - supply current at code 1023, tt
     - 0.400 mA with the node clamps (0.375 mA in run R, without them)
     - S, top
   * - core area as drawn
     - 0.144 mm2 (144,281 um2)
     - R, ikatrim_core
   * - output noise density at code 512, tt
     - 28.3 pA/sqrt(Hz) at 1 kHz, 11.6 at 10 kHz, 8.5 at 100 kHz, 10.7 at 1 MHz
     - P, benches/noise.sp
   * - output noise density at code 1023, tt
     - 41.2 pA/sqrt(Hz) at 1 kHz, 17.1 at 10 kHz, 12.9 at 100 kHz, 16.6 at 1 MHz
     - P, benches/noise.sp

Large steps and the carry
~~~~~~~~~~~~~~~~~~~~~~~~~

Codes loaded through the register, pin through 1 kohm to 0.9 V with 2 pF, nominal sample,
run S. The settling time is to 0.5 LSB of final. The excursion is the largest distance from
final once the pin has reached it, or beyond the old level before that. The glitch area is
the integral of the distance from final up to the settling time.

.. list-table::
   :header-rows: 1

   * - step
     - tt
     - ss_cold
     - ff_hot
   * - 768 to 0, settling / excursion
     - 1.30 us / 37 LSB
     - 1.38 us / 42 LSB
     - 1.36 us / 33 LSB
   * - 0 to 1023
     - 1.56 us / 60 LSB
     - 1.63 us / 55 LSB
     - 1.58 us / 57 LSB
   * - 1023 to 0 (and reset)
     - 1.41 us / 37 LSB
     - 1.46 us / 40 LSB
     - 1.49 us / 37 LSB
   * - 512 to 511, excursion / area / settling
     - 36 LSB / 0.68 LSB x us / 0.061 us
     - 36 LSB / 0.60 LSB x us / 0.047 us
     - 32 LSB / 0.74 LSB x us / 0.072 us
   * - 511 to 512
     - 42 LSB / 0.79 LSB x us / 0.063 us
     - 40 LSB / 0.67 LSB x us / 0.074 us
     - 40 LSB / 0.89 LSB x us / 0.064 us

Over four mismatch samples the worst of the three large steps is 1.63 us (ss_cold sample 3),
against the 2 us of the project's row settling_large. The reset was not simulated on its
own; it clears the register, and the switches then move as on a load of code 0.

The noise figures are an estimate from ngspice's ``.noise`` at the operating point, with
the logic static and the pin held through 1 kohm: ngspice has no periodic noise analysis,
and its devices are silent in a transient.

The model is static. It gives the final pin current of a code at once, while the circuit
takes up to 1.30 us to settle within 0.5 LSB after a load (row settling), and up to 1.63 us
after a step that empties a servo node (run S).

Power-down
----------

EN low takes the supply current to leakage and the pin current to zero while the register
keeps its code. The reference may keep driving IREF, which is then sunk to VSS inside the IP.
After EN rises the pin first carries nothing for about 2.5 us, while IREF recharges the
array's bias, then overshoots its final current for a few microseconds before it settles.
A system that needs a clean pin current should wait out the wake-up time below.

.. list-table::
   :header-rows: 1

   * - quantity
     - tt
     - ss_cold
     - ff_hot
   * - supply current with EN low
     - 0.029 uA
     - 0.023 uA
     - 0.081 uA
   * - pin current with EN low
     - 0.95 pA
     - 0.76 pA
     - 7.8 pA
   * - EN high until the pin stays within 0.5 LSB, code 768
     - 9.9 us
     - 13.8 us
     - 8.4 us
   * - largest pin current above final after EN rises, code 768
     - 139 LSB
     - 453 LSB
     - 336 LSB

These come from scratch runs of the power_down and startup benches (``signoff sim
signoff/ikatrim.toml BENCH --corner CORNER --samples 0``) on the circuit of commit d620c0b,
nominal sample, with the core extracted. The wake-up time is the startup bench's.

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
