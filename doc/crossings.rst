Crossings
=========

Before the corners count as closed, top, servo_ac, settle, startup, compliance and offset run
once each, nominal sample, on the schematic with the extracted core, at six crossings of the
ranges that the three sign-off corners do not reach. ``make crossings`` runs them from
signoff/crossings/ikatrim_crossings.toml, which includes signoff/ikatrim.toml and adds the
corners, and writes build/crossings/figures.md. It is not part of CI.

The figures below come from one ``make crossings`` in the working tree at commit 5d9da89 on
2026-12-24 (build/crossings/figures.md), with the fold sources at W 120 L 20 and both servos
on VREF. The compliance bench ran at 1.62 V at every crossing, the supply of the compliance
rows that name one; scripts/crossings.tcl labels those runs compliance@vdd_1.62. An earlier
run, on the circuit with servo B referenced to NA, the 1.8 uA bleeds and 1.2 kohm with the
Miller capacitor, missed the project's settling_steps row at ss, 105 C, 1.62 V, high
resistors (2.14 us) and read a transfer error of 1.46 % at ss, -20 C, 1.98 V; neither
happens on this circuit.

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
   * - transfer error, zero-code current removed, % of full scale (2)
     - 0.34
     - 0.24
     - 0.26
     - 0.30
     - 0.14
     - 0.43
   * - supply current at code 1023, mA
     - 0.374
     - 0.376
     - 0.375
     - 0.370
     - 0.372
     - 0.372
   * - phase margin, worst of both views, deg (60)
     - 67.1
     - 68.8
     - 68.2
     - 71.7
     - 70.4
     - 69.1
   * - settling 256 to 768, us (2)
     - 1.28
     - 1.27
     - 0.97
     - 1.71
     - 1.13
     - 1.47
   * - worst of the four settle steps, us (2)
     - 1.28
     - 1.27
     - 0.97
     - 1.71
     - 1.13
     - 1.47
   * - start-up, us (20)
     - 7.5
     - 9.4
     - 9.7
     - 9.6
     - 11.7
     - 7.9
   * - full-scale change 0.2 V to 1.0 V at 1.62 V, LSB (0.5)
     - 0.30
     - 0.21
     - 0.22
     - 0.28
     - 0.21
     - 0.31
   * - the same to 1.1 V, LSB (stretch, 0.5)
     - **0.63**
     - 0.34
     - 0.32
     - **0.60**
     - 0.32
     - **0.72**
   * - NA - NB at code 31, mV
     - 0.15
     - 0.04
     - 0.08
     - 0.10
     - 0.08
     - 0.14

Every figure above with a limit meets it at all six crossings, nominal sample, except one,
in bold: the compliance stretch to 1.1 V on the pin at 1.62 V, at the three hot
crossings, as at ff_hot; it is a stretch row, printed only, and stands in signoff/pending
with its figures. The worst settling, 1.71 us, is at ss, 105 C, 1.62 V with high resistors,
where slow transistors and high temperature both lower the first stage's transconductance and
the master's, so the loop crosses lowest there. At ss, 105 C, 1.62 V with high resistors the
large steps 0 to 1023 and 1023 to 0 and the reset take longer than the 2 us of settling_large
(2.18 us and 2.03 us in the settle bench alone at that crossing on the circuits of commit
e7e6c6f, nominal sample, datasheet run C). The longest start-up, 11.7 us at sf, -20 C, is
probably VBS coming down after VBA is up, as a rerun at ss_cold showed (design notes,
Start-up slower with the larger fold sources); it was not traced at this crossing.

The compliance figures in this table were read with windows that ended on 1.0 V and 1.1 V
and so left out the sweep's last point (design notes, Compliance windows lost their last
point). They are low: the spreads to 1.0 V by up to about 0.03 LSB, and the stretch figures
to 1.1 V by up to about 0.16 LSB (0.785 LSB in place of 0.628 at ff_hot, 1.62 V). The
crossings have not been run again since that fix.
