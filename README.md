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
ikatrim_servo, drives the master's gate line as a current; the master is the second stage and
a capacitor from the servo node to the gate line is its Miller capacitor. Servo B takes NA,
through a low-pass, as its reference, so only servo B's offset reaches the ladder.

```
 VDD ───┬──────────────┬───────────────┬─────────────── ikatrim_bias (IREF 12.8 uA in)
      copy ─── GA ─── master A       master B ── GB       VBN VCN VCP VBA VBS VBC
        ├─ KA'         ├─ KA           ├─ KA              KA sinks at the PMOS drains
      cascode        cascode         cascode              all cascodes on VCP
        │              │ CF to GA      │ CF to GB         CF 23 pF (Miller)
      IOUT           NA ─ bleeds     NB ─ bleeds
      (load)           │ servo A       │ servo B          NA, NB on the + inputs;
       │               │  - on VREF    │  - on NA via RC  first stage current into GA, GB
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
| ikatrim_core | spice/ikatrim_core.spice | 6.4 uA half cells (nfet_01v8 W 32 L 10 over 31.25 kohm of res_high_po), seven 12.8 uA units, the middle branch, the ladder root and R-2R ladder (R = 46.9 kohm), the always-on termination switch, 14 steering pairs, keep-alive sinks and two 1.8 uA bleeds on each node; drawn by layout/ikatrim_core.tcl (doc/layout.rst) |
| ikatrim_servo | spice/ikatrim_servo.spice | first stage of the servo op-amp: nfet pair (W 200 L 5) with a folded cascode output, lvt fold sources on resistors and a degenerated nfet mirror, plus or minus 6.4 uA into the gate line |
| ikatrim_mirror | spice/ikatrim_mirror.spice | masters A and B and the copy (pfet_01v8 W 500 L 1.58), the copy's lvt cascode (W 640 L 3.25), short master cascodes (W 100 L 0.5), the 23 pF Miller capacitors with 1.2 kohm, and 8 pF on gate line B |
| ikatrim_bias | spice/ikatrim_bias.spice | unit replica on IREF for VBN, VCN from 0.4 V of unit resistors under a diode, VCP from an lvt replica of the copy cascode whose source a divider holds near 0.35 V below VDD, VBA for the servo tails, and VBS, VBC for the fold sources and cascodes |
| ikatrim_decode | rtl/ikatrim_decode.sv | code to 14 complementary switch drives, synthesised to 34 sky130_fd_sc_hd cells by scripts/synth_decode.tcl and written out as SPICE (build/decode/ikatrim_decode.spice) |
| ikatrim_dac | spice/ikatrim_dac.spice | top level; wires the blocks, servo B's reference low-pass (47 kohm, 2 pF) and the estimated wire loads of the blocks that are not drawn |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IOUT | output | code x 100 nA plus the bleed (about 1.8 uA at code 0), into 0.2 V to 1.0 V |
| IREF | input | 12.8 uA into the IP; the LSB is IREF/128 |
| VREF | input | servo set point, 1.0 V, draws no DC current |
| D[9:0] | input | code, 1.8 V CMOS |

## Results

Every figure below comes from the whole run of `signoff run signoff/ikatrim.toml` that
`.ci/run` made on a clean clone of this repository on 2026-12-23 (a run in the working tree
just before gave the same figures), on the schematic with junction areas and estimated wire loads (no block is drawn
yet), at tt, ss_cold (ss, 1.62 V, -20 C, high resistors) and ff_hot (ff, 1.98 V, 105 C, low
resistors). The worst value over the corners and fixed-seed mismatch samples is given.

| row | limit | worst | where | status |
|---|---|---|---|---|
| DNL, 8 samples | within 0.5 LSB | 0.21 LSB | ss_cold sample 2 | met, monotonic everywhere |
| INL, endpoint, 8 samples | within 1 LSB | 0.64 LSB | ss_cold sample 5 | met |
| INL, stretch, nominal | within 0.5 LSB | 0.04 LSB | ff_hot | met |
| full-scale change, pin 0.2 V to 1.0 V, 8 samples | 0.5 LSB | 0.47 LSB | ff_hot sample 5 | met |
| the same up to 1.1 V at 1.62 V, stretch | 0.5 LSB | 0.89 LSB | ff_hot | missed |
| servo phase margin, both loops, codes 0, 512, 1023, 4 samples | 60 deg or more | 50.2 deg | ff_hot sample 2 | missed |
| settling, 256 to 768, to 0.5 LSB, 4 samples | 2 us | 3.33 us | ss_cold sample 3 | missed |
| supply current at code 1023 | 0.7 mA | 0.341 mA | tt | met |
| transfer error at tt, codes 0 to 1023 | 1 % of full scale | 0.003 % | tt | met |
| transfer error, 4 samples | 2 % of full scale | 0.18 % | ss_cold sample 1 | met |
| start-up to 0.5 LSB at code 768, 4 samples | 20 us | 21.6 us | ss_cold sample 4 | missed |
| model against transistors | 0.2 LSB | | | not built |
| logic bench, reset test, flow slack and violations | | | | not built |

The zero-code output is the bleed, 0.72 to 1.26 uA over the corners and samples of the same
run. The missed rows and every part not built yet stand in signoff/pending with their
reasons, and doc/design_notes.rst has the attempts so far. The planted fault (servo A's
inputs swapped) is caught in that run. A separate `signoff sim ... top --corner tt` on a
patched copy showed why: the pin sits at 624 uA at every code.

## Using it

The sign-off command `signoff` must be installed on the machine; the project needs it and
does not carry it. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed stands in signoff/pending.

On a fresh machine, from the repository's root:

| command | what it does |
|---|---|
| `make top` | builds the decoder and runs the whole circuit at tt; prints the pin current at each loaded code (i0 to i1023, in A) and the supply current |
| `make layout` | draws ikatrim_core in Magic from the kit's device generators and writes build/layout/ikatrim_core.gds |
| `make check` | what CI runs: installs what is missing, builds everything, runs `tclsh tests/run.tcl` and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`tclsh tests/run.tcl` alone runs the project's own tests (the decoder's benches and the
measurement scripts) and ends with a line `N passed, N failed`. One bench at one corner runs
with `signoff sim signoff/ikatrim.toml BENCH --corner ss_cold --samples 0`.

## Benches

Benches are plain ngspice decks in benches/, run by signoff at tt, ss_cold and ff_hot with
fixed-seed mismatch samples where the rows ask for them. The pin is held through 1 kohm to
0.9 V with 2 pF unless the bench sweeps it. Measurements are Tcl scripts in scripts/.

| bench | rows | how | one run at ss_cold |
|---|---|---|---|
| linearity | dnl, inl | DC sweep of all 1024 codes through the decoder, register left out; scripts/linearity.tcl prints DNL, INL and the DNL at 0 to 1, 31 to 32 and 63 to 64 | 287 s |
| compliance | compliance, compliance_stretch | code 1023, pin forced from 0.2 V to 1.1 V | 81 s |
| servo_ac | phase_margin | Tian's method at the gate line of both loops at codes 0, 512 and 1023; scripts/loopgain.tcl | 15 s |
| settle | settling | transient, D9 rises through a standard-cell buffer, code 256 to 768; scripts/settle.tcl | 22 s |
| top | function_typical, function, supply_current | the whole circuit loads codes 0, 1, 256, 511, 512, 768 and 1023 through standard-cell buffers, 6 us each; scripts/transfer.tcl | 42 s |
| startup | startup | VDD ramps from zero in 5 us at code 768 | 30 s |

The times are wall time of `signoff sim` for one run at ss_cold on this machine, with other
runs going on beside it. A whole `signoff run` asks for 27 linearity runs among about 100,
and took about 36 minutes on 8 cores. Every point of the DC sweeps falls back to gmin
stepping, which is why the sweeps are slow. CI therefore does not fit the aim of 30 minutes
on 2 cores, and that item is open in signoff/pending.

## Tools

signoff (sign-off, not carried), ngspice 45, Yosys with the sky130_fd_sc_hd Liberty, Icarus
Verilog, tclsh 8.6 with tcllib's json package, GNU make and patch, and the sky130A PDK under
$PDK_ROOT.
