Crossings
=========

Before the corners count as closed, top, servo_ac, settle, startup, compliance and offset run
once each, nominal sample, on the schematic with the extracted core, at six crossings of the
ranges that the three sign-off corners do not reach. ``make crossings`` runs them from
signoff/crossings/ikatrim_crossings.toml, which includes signoff/ikatrim.toml and adds the
corners, and writes build/crossings/figures.md. It is not part of CI.

The figures below come from one ``make crossings`` in the working tree at commit eef3180 on
2026-12-24. While it ran, the compliance sweep's step went from 10 mV to 20 mV (commit
1f186de), and no circuit changed. The compliance figures are quoted from the run's log,
because the table leaves them out (a gap of scripts/crossings.tcl, listed in
signoff/pending). The compliance bench ran at 1.62 V at every crossing, the supply of the
compliance rows that name one.

.. list-table::
   :header-rows: 1

   * - crossing
     - process, temperature, supply, resistors
   * - ff_hot_low_supply
     - ff, 105 C, 1.62 V, low
   * - ss_cold_high_supply
     - ss, -20 C, 1.98 V, high
   * - ss_cold_low_res
     - ss, -20 C, 1.62 V, low
   * - ss_hot_high_res
     - ss, 105 C, 1.62 V, high
   * - sf_cold
     - sf, -20 C, 1.62 V, typical
   * - fs_hot
     - fs, 105 C, 1.62 V, typical

.. list-table::
   :header-rows: 1

   * - figure (limit)
     - ff_hot_low_supply
     - ss_cold_high_supply
     - ss_cold_low_res
     - ss_hot_high_res
     - sf_cold
     - fs_hot
   * - transfer error, % of full scale (2)
     - 0.35
     - 1.46
     - 0.26
     - 0.30
     - 0.14
     - 0.43
   * - supply current at code 1023, mA
     - 0.368
     - 0.335
     - 0.369
     - 0.363
     - 0.365
     - 0.365
   * - phase margin, worst of both views, deg (60)
     - 64.2
     - 62.6
     - 63.1
     - 66.9
     - 65.5
     - 66.0
   * - settling 256 to 768, us (2)
     - 1.43
     - 1.41
     - 1.08
     - 1.89
     - 1.25
     - 1.66
   * - worst of the four settle steps, us (2)
     - 1.66
     - 1.58
     - 1.23
     - **2.14**
     - 1.41
     - 1.91
   * - start-up, us (20)
     - 5.0
     - 6.3
     - 7.9
     - 6.8
     - 9.4
     - 5.4
   * - full-scale change 0.2 V to 1.0 V at 1.62 V, LSB (0.5)
     - 0.31
     - 0.21
     - 0.22
     - 0.27
     - 0.21
     - 0.30
   * - the same to 1.1 V, LSB (stretch, 0.5)
     - **0.69**
     - 0.35
     - 0.34
     - **0.59**
     - 0.32
     - **0.70**
   * - NA - NB at code 31, mV
     - 0.26
     - 0.10
     - 0.53
     - 0.50
     - 0.45
     - 0.41

Misses, in bold:

- At ss, 105 C, 1.62 V with high resistors the 287 to 799 step settles in 2.14 us against the
  2 us of the project's settling_steps row. Slow transistors and high temperature both lower
  the first stage's transconductance and the master's, so the loop crosses lowest there
  (0.34 to 0.36 MHz at the gate line against 0.46 to 0.50 MHz at tt). It is not mended yet and stands in
  signoff/pending.
- The compliance stretch (to 1.1 V on the pin at 1.62 V) misses at the hot crossings, as at
  ff_hot. It is a stretch row and is printed only.

The transfer error at ss, -20 C, 1.98 V with high resistors, 1.46 %, meets the 2 % of the
function row but not the 1 % that the specification holds at tt alone. It is a gain error
of the copy against master A at code 1023, larger than at any sign-off corner.
