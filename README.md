# ikatrim

ikatrim is a 10-bit current-output trim DAC for bias and clock-tuning points on a processor
die, in SKY130 (sky130A). It sources code x 100 nA, from 0 to 102.3 uA, into a pin that the
load holds anywhere between 0.2 V and 1.0 V, from one 1.62 V to 1.98 V supply, over -20 C to
105 C. It is monotonic and matched without trim.

The array sinks its current from two nodes, NA and NB, that two servo loops hold at VREF
(1.0 V). Each branch is steered to NA or NB, so the R-2R ladder always sees equal voltages
at both ends and the array's drains never follow the pin. The master PMOS of servo A feeds NA
through a cascode, and a cascoded copy of the same geometry delivers the current to the pin.
Master B returns the complementary current to the supply.

Each servo is a two-stage Miller op-amp whose output is its own servo node. The first stage,
ikatrim_servo, drives the master's gate line as a current. The master is the second stage, and
a capacitor from the servo node to the gate line is its Miller capacitor. Both servos compare
their node with VREF.

```
 VDD ───┬──────────────┬───────────────┬─────────────── ikatrim_bias (IREF 12.8 uA in)
      copy ─── GA ─── master A       master B ── GB       VBN VCN VCP VBA VBS VBC
        ├─ KA'         ├─ KA           ├─ KA              KA sinks at the PMOS drains
      cascode        cascode         cascode              all cascodes on VCP
        │              │ CF to GA      │ CF to GB         CF 23 pF (Miller)
      IOUT           NA ─ bleeds     NB ─ bleeds
      (load)           │ servo A       │ servo B          NA, NB on the + inputs;
       │               │  - on VREF    │  - on VREF       first stage current into GA, GB
       ┌───────────────┴───────────────┴──────────────────────────┐
       │ 14 pfet_01v8_lvt switch pairs, wells on NA and NB         │
       │ 7 x 128-LSB units | 64-LSB middle | 64-LSB root and R-2R  │
       │ cascoded nfet_01v8 sources, res_high_po degeneration      │
       └───────────────────────────────────────────────────────────┘
 D[9:0] ─ ikatrim_decode (sky130_fd_sc_hd) ─ SW_A_N[13:0], SW_B_N[13:0]
```

## Blocks

| block | file | contents |
|---|---|---|
| ikatrim_core | spice/ikatrim_core.spice | 6.4 uA half cells (nfet_01v8 W 32 L 10 over 31.25 kohm of res_high_po), seven 12.8 uA units, the middle branch, the ladder root and R-2R ladder (R = 46.9 kohm), the always-on termination switch, 14 steering pairs, keep-alive sinks and a 3.6 uA bleed on each node; drawn by layout/ikatrim_core.tcl (doc/layout.rst) |
| ikatrim_servo | spice/ikatrim_servo.spice | first stage of the servo op-amp: nfet pair (W 200 L 5) with a folded cascode output, lvt fold sources on resistors and a degenerated nfet mirror, plus or minus 6.4 uA into the gate line |
| ikatrim_mirror | spice/ikatrim_mirror.spice | masters A and B and the copy (pfet_01v8 W 500 L 1.58), the copy's lvt cascode (W 640 L 3.25), short master cascodes (W 100 L 0.5), the 23 pF Miller capacitors with 0.7 kohm, and 8 pF on gate line B |
| ikatrim_bias | spice/ikatrim_bias.spice | unit replica on IREF for VBN, VCN from 0.4 V of unit resistors under a diode, VCP from an lvt replica of the copy cascode whose source a divider holds near 0.35 V below VDD, VBA for the servo tails, and VBS, VBC for the fold sources and cascodes |
| ikatrim_decode | rtl/ikatrim_decode.sv | code to 14 complementary switch drives, synthesised to 34 sky130_fd_sc_hd cells by scripts/synth_decode.tcl and written out as SPICE (build/decode/ikatrim_decode.spice) |
| ikatrim_dac | spice/ikatrim_dac.spice | top level; wires the blocks and carries the estimated wire loads of the blocks that are not drawn |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IOUT | output | code x 100 nA plus the bleed (about 3.7 uA at code 0), into 0.2 V to 1.0 V |
| IREF | input | 12.8 uA into the IP; the LSB is IREF/128 |
| VREF | input | servo set point, 1.0 V, draws no DC current |
| D[9:0] | input | code, 1.8 V CMOS |

## Results

The figures come from the runs named below, all on 2026-12-24, with the core extracted from
its layout and the other blocks as schematics with junction areas and estimated wire loads
(signoff's tables call this "on the schematic", because not every block is drawn). Corners are
tt, ss_cold (ss, 1.62 V, -20 C, high resistors) and ff_hot (ff, 1.98 V, 105 C, low
resistors), each with the mismatch samples its row asks for. Margin is the distance of the
worst sample from its limit.

| row | limit | worst | where | margin | run |
|---|---|---|---|---|---|
| DNL of the pin, whole DAC, 8 samples | 0.5 LSB | 0.28 LSB | tt sample 3 | 0.22 LSB, monotonic in all 27 sweeps | R |
| INL of the pin, 8 samples | 1 LSB | 0.73 LSB | ff_hot sample 8, code 448 | 0.27 LSB | R |
| compliance, pin 0.2 V to 1.0 V, 8 samples | 0.5 LSB | 0.21 LSB | ss_cold sample 5 | 0.29 LSB | R |
| compliance at 1.62 V (project row), 8 samples | 0.5 LSB | 0.31 LSB | ff_hot at 1.62 V, sample 5 | 0.19 LSB | R |
| the same to 1.1 V, stretch, nominal sample | 0.5 LSB | 0.63 LSB | ff_hot at 1.62 V | missed, printed only | R |
| phase margin, both loops, both views, codes 0, 512, 1023, 4 samples | 60 deg | 66.9 deg | ff_hot sample 2, gate view, loop B, code 1023 | 6.9 deg | R |
| settling 256 to 768, 4 samples | 2 us | 1.32 us | ss_cold sample 4 | 0.68 us | R |
| settling, worst of the four steps (project row), 4 samples | 2 us | 1.32 us | ss_cold sample 4, 256 to 768 | 0.68 us | R |
| start-up at code 768, 4 samples | 20 us | 12.0 us | ss_cold sample 1 | 8.0 us | R |
| transfer error at tt | 1 % of full scale | 0.27 % | tt | 0.73 % | R |
| transfer error, 4 samples | 2 % of full scale | 1.15 % | ss_cold sample 4 | 0.85 % | R |
| supply current at code 1023, tt | 0.7 mA | 0.375 mA | tt | 0.33 mA | R |
| NA - NB offset, sigma over 30 seeds (project row) | 0.375 mV | 0.336 mV | tt | 0.039 mV | R |
| DNL of the core alone, NA and NB held, 8 samples | 0.5 LSB | 0.27 LSB | ff_hot sample 1 | 0.23 LSB | C |
| every figure above at six crossings of the ranges, nominal sample | as above | all met but the stretch | doc/crossings.rst | | X |
| model, logic bench, reset test, flow | | | | not built | |

Runs:

- R: `signoff run signoff/ikatrim.toml` in `.ci/run` on a clean clone of commit 51907d1,
  HOME empty; its spec check took 1225 s and the whole CI 1412 s on this machine's 8 cores.
  A second clean-clone CI run, of commit 813c752 (only docs, comments and the plots target
  changed since), passed with the same figures in 1554 s.
- C: `signoff run signoff/ikatrim_core.toml` in the same CI run: DRC and LVS clean, dnl_core
  over 8 samples at the three corners.
- X: `make crossings` at commit 5d9da89 (doc/crossings.rst).

The core is 0.144 mm2 as drawn (ikatrim_core.area_um2 = 1.4428e+05 um2 in run C; doc/layout.rst). The zero-code
output is the bleed, 3.16 to 4.15 uA over the 27 linearity sweeps of run R. Every unmet row and every
part not built yet stands in signoff/pending with its reason, and doc/design_notes.rst has
the attempts.

## Using it

The sign-off command `signoff` must be installed on the machine; the project needs it and
does not carry it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending.

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make top` | builds the decoder and runs the whole circuit at tt; prints the pin current at each loaded code (i0 to i1023, in A) and the supply current |
| `make layout` | draws ikatrim_core in Magic from the kit's device generators and writes build/layout/ikatrim_core.gds |
| `make crossings` | runs top, servo_ac, settle, startup, compliance and offset once at the six crossings of signoff/crossings/ikatrim_crossings.toml, two cores, and writes build/crossings/figures.md |
| `make plots` | the worst settle step with its servo nodes and gate lines, doc/plots/settle_256_768_ss_cold.png (needs gnuplot) |
| `make check` | what CI runs: installs what is missing, builds everything, runs `tclsh tests/run.tcl` and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`tclsh tests/run.tcl` alone runs the project's own tests (the decoder's benches, the
measurement scripts and the crossings table) and ends with a line `N passed, N failed`. One
bench at one corner runs with `signoff sim signoff/ikatrim.toml BENCH --corner ss_cold
--samples 0`.

## Benches

Benches are plain ngspice decks in benches/, run by signoff at tt, ss_cold and ff_hot with
fixed-seed mismatch samples where the rows ask for them. The pin is held through 1 kohm to
0.9 V with 2 pF unless the bench sweeps it. Measurements are Tcl scripts in scripts/.

| bench | rows | how | one run |
|---|---|---|---|
| linearity | dnl, inl | DC sweep of all 1024 codes through ikatrim_dac, decoder included, each point started from the one before; scripts/linearity.tcl prints DNL, INL and the DNL at 0 to 1, 31 to 32 and 63 to 64 | 50 to 125 s |
| core_linearity | dnl_core | the extracted core alone, NA and NB held at VREF, all 1024 codes | under a minute |
| compliance | compliance, compliance_low_supply, compliance_stretch | code 1023, pin forced from 0.2 V to 1.1 V in 20 mV steps | 3 to 6 s |
| servo_ac | phase_margin | Tian's method at the gate line and at the servo node of both loops, codes 0, 512 and 1023; scripts/loopgain.tcl | 28 to 55 s |
| settle | settling, settling_steps | one transient, D9 through a standard-cell buffer: 256 to 768, 768 to 256, 287 to 799, 799 to 287; scripts/steps.tcl | 108 to 131 s |
| top | function_typical, function, supply_current | the whole circuit loads codes 0, 1, 256, 511, 512, 768 and 1023 through standard-cell buffers, 6 us each; scripts/transfer.tcl | 71 to 87 s |
| startup | startup | VDD ramps from zero in 5 us at code 768 | 44 to 58 s |
| offset | offset_sigma | NA - NB at codes 0, 31 and 1023 from an operating point | 4 to 15 s a seed |

The times are wall times of single runs with one other run beside them, read from the run
folders of `make crossings` (five crossings) and, for linearity, from `signoff sim
signoff/ikatrim.toml linearity --corner ss_cold --samples 2 -j 2` and the same at ff_hot,
with the extracted core. In run R the sign-off of signoff/ikatrim.toml made 27 linearity
runs, 51 compliance runs, 12 each of servo_ac, settle and startup, 13 of top and 30 of
offset: about 140 minutes of runs with the longest times above, about 70 minutes on 2
cores, and about 80 with the core's configuration (24 core_linearity runs of about 25 s,
DRC, LVS) and the planted faults. Its spec check took 1225 s and the whole CI, the core's configuration and both
planted faults included, 1412 s on 8 cores. The 2-core figure is an estimate from the table;
CI has not been run on 2 cores.

ngspice reads the kit in HSPICE compatibility, where a `.dc` sweep solves every point as a new
operating point by gmin stepping; each DC-sweep deck holds one event-driven bridge, which
makes every point start from the one before (design notes, Every DC point was a new
operating point). That took a linearity sweep from about 18 minutes to about a minute.

## Tools

signoff (sign-off, not carried), ngspice 45, Yosys with the sky130_fd_sc_hd Liberty, Icarus
Verilog, Magic with the kit's device generators, tclsh 8.6 with tcllib's json package, GNU
make and patch, the sky130A PDK under $PDK_ROOT, and gnuplot for `make plots` only.
