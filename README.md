# ikatrim

ikatrim is a 10-bit current-output trim DAC for bias and clock-tuning points on a processor
die, in SKY130 (sky130A). It sources code x 100 nA on top of a zero-code current of about
3.7 uA (datasheet, Zero-code output), into a pin that the load holds anywhere between 0.2 V
and 1.0 V, from one 1.62 V to 1.98 V supply, over -20 C to 105 C. It is monotonic and matched
without trim.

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
       │               │ clamp A       │ clamp B          sink to VSS above VREF + 57 mV
       ┌───────────────┴───────────────┴──────────────────────────┐
       │ 14 pfet_01v8_lvt switch pairs, wells on NA and NB         │
       │ 7 x 128-LSB units | 64-LSB middle | 64-LSB root and R-2R  │
       │ cascoded nfet_01v8 sources, res_high_po degeneration      │
       └───────────────────────────────────────────────────────────┘
 D[9:0], LOAD, CLK, RST_N, EN ─ ikatrim_ctrl ─ ikatrim_decode (sky130_fd_sc_hd) ─ SW_A_N[13:0], SW_B_N[13:0]
```

A code reaches the array through ikatrim_ctrl, a 10-bit register with an asynchronous reset
to code 0, so every switch moves after one clock edge. doc/datasheet.rst is the datasheet.

A step that takes most of the code away from a node (1023 to 0 empties NA, 0 to 1023 empties
NB, and a reset does the same as 1023 to 0) leaves that node's master feeding full scale
into it until the gate line has climbed. A clamp on each node sinks that excess to VSS once
the node is about 57 mV above VREF, so the node never runs away and the loop settles as on a
small step. At VREF the clamp is off and leaks under 1 nA at 105 C.

## Blocks

| block | file | contents |
|---|---|---|
| ikatrim_core | spice/ikatrim_core.spice | 6.4 uA half cells (nfet_01v8 W 32 L 10 over 31.25 kohm of res_high_po in three segments), seven 12.8 uA units, the middle branch, the ladder root and R-2R ladder (R = 46.9 kohm, 0.69 um wide), the always-on termination switch, 14 steering pairs, three 25.6 uA keep-alive sinks of one source and one resistor each, and a 3.6 uA bleed on each node; drawn by layout/ikatrim_core.tcl (doc/layout.rst) |
| ikatrim_servo | spice/ikatrim_servo.spice | first stage of the servo op-amp: nfet pair (W 220 L 5.5) with a folded cascode output, lvt fold sources on resistors and a degenerated nfet mirror, plus or minus 6.4 uA into the gate line |
| ikatrim_mirror | spice/ikatrim_mirror.spice | masters A and B and the copy (pfet_01v8 W 1000 L 1.58), the copy's lvt cascode (W 640 L 3.25), shorter master cascodes (W 200 L 1 for A, W 100 L 0.5 for B), the 23 pF Miller capacitors with 0.7 kohm, and 8 pF on gate line B |
| ikatrim_bias | spice/ikatrim_bias.spice | unit replica on IREF for VBN, VCN from 0.4 V of res_high_po under a diode, VCP from an lvt replica of the copy cascode whose source a divider holds near 0.35 V below VDD, VBA for the servo tails, and VBS, VBC for the fold sources and cascodes |
| ikatrim_clamp | spice/ikatrim_clamp.spice | one on NA and one on NB: an nfet pair (VREF side four times wider) whose lvt mirror drives a diode and a 20-times nfet clamp from the node to VSS, above a 12.8 uA threshold sink; 12 uA from VDD each |
| ikatrim_ctrl | rtl/ikatrim_ctrl.sv | 10-bit code register with LOAD, CLK and an asynchronous active-low reset to code 0, synthesised to ten dfrtp flip-flops and ten hold muxes by scripts/synth_logic.tcl and written out as SPICE (build/logic/ikatrim_ctrl.spice) |
| ikatrim_decode | rtl/ikatrim_decode.sv | code to 14 complementary switch drives, synthesised to 34 sky130_fd_sc_hd cells by the same script (build/logic/ikatrim_decode.spice) |
| ikatrim_power | spice/ikatrim_power.spice | power-down switches: IREF, VBA and VCN to VSS, PB, VCP, VBS, VBC, both gate lines and both servo nodes to VDD; the VCP divider's header sits in ikatrim_bias, gated by PB (design notes, Power-down) |
| ikatrim_converter, ikatrim_dac | spice/ikatrim_dac.spice | ikatrim_converter wires the decoder and the analog blocks and carries the estimated wire loads of the blocks that are not drawn; ikatrim_dac, the top level, puts the register ahead of it |
| model | model/ikatrim.sv | real-number SystemVerilog model of the whole DAC, register and decoder RTL included, with its parameters from block benches at each corner and seed (design notes, Real-number model) |

## Ports

| port | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.62 V to 1.98 V |
| IOUT | output | code x 100 nA plus the bleed (about 3.7 uA at code 0), into 0.2 V to 1.0 V |
| IREF | input | 12.8 uA into the IP; the LSB is IREF/128 |
| VREF | input | servo set point, 1.0 V, draws no DC current |
| D[9:0] | input | code, 1.8 V CMOS, taken on a rising edge of CLK while LOAD is high |
| LOAD | input | load enable |
| CLK | input | register clock, 100 MHz at most, may stop between loads |
| RST_N | input | asynchronous reset, active low, to code 0; release it while LOAD is low |
| EN | input | enable, active high; low powers the analog blocks down, and the register keeps its code |

## Results

doc/datasheet.rst gives every row with its limit, worst figure, margin and source, and the
main curves. In short, from CI's run of commit 861e45c (run R: `.ci/run` on a clean clone,
HOME empty, 2026-12-25, 516 s on this machine's 8 cores, planted faults included), with the
core extracted from its layout and the other blocks as schematics with junction areas and
estimated wire loads, at tt, ss_cold (ss, 1.62 V, -20 C, high resistors) and ff_hot (ff,
1.98 V, 105 C, low resistors) with the mismatch samples each row asks for:

| row | limit | worst | where |
|---|---|---|---|
| DNL, 8 samples | 0.5 LSB | 0.30 LSB | ss_cold sample 2; monotonic in all 24 sweeps |
| INL, 8 samples | 1 LSB | 0.46 LSB | ss_cold sample 8 |
| INL, stretch, 8 samples | 0.5 LSB | 0.46 LSB, met (printed only) | ss_cold sample 8 |
| compliance, pin 0.2 V to 1.0 V, 8 samples | 0.5 LSB | 0.21 LSB | ss_cold sample 6 |
| compliance at 1.62 V (project row), 8 samples | 0.5 LSB | 0.30 LSB | ff_hot at 1.62 V, sample 6 |
| the same to 1.1 V, stretch, 8 samples | 0.5 LSB | 0.71 LSB, missed, printed only | ff_hot at 1.62 V, sample 2 |
| phase margin, both loops, both views, 4 samples | 60 deg | 63.3 deg | tt sample 1 |
| settling 256 to 768, and worst of four steps (project row), 4 samples | 2 us | 1.42 us | ff_hot sample 4 |
| settling of the large steps 768 to 0, 0 to 1023, 1023 to 0 (project row), 4 samples | 2 us | 1.76 us | ff_hot sample 1 |
| start-up at code 768, supply ramp and EN wake-up, 4 samples | 20 us | 12.0 us | ss_cold sample 4 |
| transfer error, zero-code current removed, at tt / 4 samples | 1 % / 2 % | 0.05 % / 0.43 % | tt / ss_cold sample 3 |
| supply current at code 1023, tt | 0.7 mA | 0.393 mA | tt |
| supply current with EN low, tt / ff_hot (project rows), 2 samples | 1 uA / 10 uA | 0.027 uA / 0.223 uA | tt sample 2 / ff_hot sample 2 |
| pin current with EN low (project row), 2 samples | 0.1 uA | 29 pA | ff_hot sample 2 |
| mean shift for 50 mV of VDD ripple at 1 and 20 MHz (project row), 2 samples | 0.5 LSB | 0.25 LSB | ff_hot sample 1 |
| NA - NB offset, sigma over 30 seeds (project row) | 0.375 mV | 0.271 mV | tt |
| model against transistors, all codes, 8 samples | 0.2 LSB | 0.019 LSB | ss_cold sample 8 |
| logic testbench failures / unknown outputs after reset | 0 / 0 | 0 / 0 | Icarus |
| logic's worst slack, flow's slow and fast corners / violations | 0 ns / 0 | 0.32 ns / 0 | routed logic |
| DNL of the core alone, NA and NB held, 8 samples | 0.5 LSB | 0.23 LSB | ff_hot sample 6 |

Both configurations end in SIGNOFF PASS. The core is 0.041 mm2 as drawn (41,477 um2), against
0.144 mm2 in the first release, and the four analog blocks hold 73,400 um2 of devices against
100,600 (design notes, Area). The area went where the mismatch-contribution table asked for
it. The masters and copy doubled and master A's cascode now holds its drain to the copy's,
and the worst INL over the 24 sweeps fell from 0.92 LSB (CI's run of commit 9dbdb05) to
0.46 LSB; the keep-alive sinks, the bias, the fold sources and the ladder gave their area.

Figures outside the rows, each from the run named in the datasheet (nominal sample): the
mean holds within 0.5 LSB under supply ripple, but the pin carries 76 to 89 LSB of ripple
peak to peak at 1 MHz and 272 to 491 LSB at 20 MHz; a tenfold cut of the latter was an aim
of this release and is not reached (design notes, Supply rejection). The zero-code output is
3.72 uA at tt with a sigma of 0.10 uA over 100 seeds (3.42 to 3.99 uA mean over the corners,
doc/zero_code_records.rst). The largest steps settle in 1.65 to 1.72 us at tt, ss_cold and
ff_hot with 60 to 65 LSB of excursion, and in up to 2.18 us at ss, 105 C, 1.62 V with high
resistors, a miss listed in signoff/pending; the carry 511 to 512 and back glitches by 27 to
35 LSB for 0.57 to 0.93 LSB x us. EN low leaves 0.022 to 0.215 uA of leakage, and after EN
rises the pin overshoots by 324 to 742 LSB and is within 0.5 LSB of final after 7.9 to
11.8 us. Over 100 seeds at each corner the model finds no DNL or INL miss; the worst INL is
0.545 LSB at ss_cold, against 0.998 LSB in the first release (doc/linearity_records.rst).
The crossings of the ranges are in doc/crossings.rst, from an earlier commit. Unmet figures and
parts not built yet stand in signoff/pending.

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
| `make datasheet-plots` | the datasheet's curves in doc/plots/ from fresh runs at the corners they name (needs gnuplot) |
| `make flow` | the stock OpenROAD flow on register and decoder, one core, work folder build/flow; prints the worst slack and the violations |
| `make shared-vref` | two copies on one VREF, one asleep, with 20 MHz ripple on VDD, at tt, ss_cold and ff_hot; prints the active pin's mean shift and ripple and VREF's ripple (about 27 minutes a corner) |
| `make zero-code` | the converter's current at code 0 over 100 seeds at each corner, into doc/zero_code_records.rst |
| `make supply-rejection-plot` | the response from VDD to the pin at tt, doc/plots/supply_rejection_tt.png (needs gnuplot) |
| `make contributions` | each device group's share of the mismatch at tt: the model and the offset bench over 16 seeds with one group drawn at a time, on the schematics, into build/contributions/table.rst (about 220 runs; design notes, Area) |
| `make records` | the model's DNL and INL over 100 seeds at each corner, from block benches in place, into doc/linearity_records.rst (about 300 runs) |
| `make check` | what CI runs: installs what is missing, builds everything, runs `tclsh tests/run.tcl` and `signoff run` on every configuration in signoff/, and prints signoff/pending |

`tclsh tests/run.tcl` alone runs the project's own tests (the decoder's and the register's
benches on RTL, gates and SPICE, the logic bench's parser, the measurement scripts, the
crossings table, the flow's report reader, the model's parameter extraction, the records
page, the mismatch-contribution table and the plot tables) and ends with a line `N passed, N failed`. One
bench at one corner runs with `signoff sim signoff/ikatrim.toml BENCH --corner ss_cold
--samples 0`.

## Benches

Benches are plain ngspice decks in benches/, run by signoff at tt, ss_cold and ff_hot with
fixed-seed mismatch samples where the rows ask for them. The pin is held through 1 kohm to
0.9 V with 2 pF unless the bench sweeps it. Measurements are Tcl scripts in scripts/.

| bench | rows | how | one run in CI |
|---|---|---|---|
| linearity | dnl, inl | DC sweep of all 1024 codes through ikatrim_converter, decoder included, register left out, in Gray order, each point started from the one before; scripts/linearity.tcl prints DNL, INL and the DNL at 0 to 1, 31 to 32 and 63 to 64 | 11 to 29 s |
| model | model_agreement | command bench: benches/model_blocks.sp measures the model's parameters in place, Icarus runs model/ikatrim.sv over all codes, then the linearity deck runs at the same corner and seed (scripts/model.tcl) | 20 to 58 s |
| core_linearity | dnl_core | the extracted core alone, NA and NB held at VREF, all 1024 codes | 2 to 5 s |
| compliance | compliance, compliance_low_supply, compliance_stretch | code 1023, pin forced from 0.2 V to 1.1 V in 20 mV steps | 1 to 2 s |
| servo_ac | phase_margin | Tian's method at the gate line and at the servo node of both loops, codes 0, 512 and 1023; scripts/loopgain.tcl | 9 to 14 s |
| settle | settling, settling_steps, settling_large | codes loaded through the register: 256 to 768, 768 to 256, 287 to 799, 799 to 287, then 768 to 0, 0 to 1023, 1023 to 0 and the carry both ways (512 to 511, 511 to 512); scripts/steps.tcl prints settling, the largest excursion beyond final and, for the carry, the glitch area | 31 to 38 s |
| top | function_typical, function, supply_current | the whole circuit loads codes 0, 1, 256, 511, 512, 768 and 1023 through its register, 3 us each; scripts/transfer.tcl | 20 to 27 s |
| startup | startup | VDD ramps from zero in 5 us with the register in reset, then code 768 is loaded; later EN is low for 6 us. scripts/startup.tcl gives the worse of the two start-ups and the wake-up's excursion | 17 to 24 s |
| power_down | off_supply_current, off_supply_current_hot, off_pin_current | code 768, EN low for 10 us: supply and pin current asleep, NA and NB, and the wake-up time (scripts/settle.tcl) | 12 to 13 s |
| shared_vref | none, printed only | two copies on one VREF through 1 kohm, one asleep, one at 768, 50 mV of 20 MHz ripple on VDD from 2.5 us; the active pin's mean shift and ripple by scripts/ripple.tcl from two time steps, and VREF's ripple. Run by `make shared-vref` (signoff/records), not in CI | not in CI; about 27 minutes a corner, three side by side |
| supply_rejection | ripple_shift | VDD alone rippled: small-signal response to the pin at codes 0, 512 and 1023 from 10 kHz to 100 MHz, then 50 mV of sine at 1 MHz and 20 MHz at codes 768 and 1023, each at two time steps; scripts/ripple.tcl gives the mean shift over whole periods, extrapolated to zero step, and the peak-to-peak | 114 to 130 s |
| offset | offset_sigma | NA - NB at codes 0, 31 and 1023 from an operating point | 1 to 2 s |
| logic | logic_bench, logic_reset | command bench: the register's testbench and reset test around the model in Icarus (scripts/logic.tcl) | under 1 s |
| flow | flow_slack, flow_violations | command bench: the stock OpenROAD flow on register and decoder, slow and fast corners with a 5 % derate (scripts/flow.tcl) | 47 s |

The times are wall times of single runs in run R, with eight runs side by side, read from
the first and last file times of each run folder. The sign-off of signoff/ikatrim.toml made
24 linearity runs, 24 of model, 48 of compliance, 12 each of servo_ac, settle and startup,
13 of top, 30 of offset, 6 each of power_down and supply_rejection, and one each of logic
and flow. Its spec check took 464 s, and the whole CI, the core's configuration and all four
planted faults included, 516 s. CI's run of commit 9dbdb05, before the area work, took 632 s
for the same runs, and the first release's took 1440 s and 1735 s for fewer runs. CI has not
been run on fewer cores.

ngspice reads the kit in HSPICE compatibility, where a `.dc` sweep solves every point as a new
operating point by gmin stepping; each DC-sweep deck holds one event-driven bridge, which
makes every point start from the one before (design notes, Every DC point was a new
operating point). That took a linearity sweep from about 18 minutes to about a minute. A few points still fall
back to gmin stepping, and those decks give each gmin step up to 1000 Newton iterations
(design notes, A fallback that failed).

## Tools

signoff (sign-off, not carried), ngspice 45, Yosys with the sky130_fd_sc_hd Liberty, Icarus
Verilog 13, OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME (platform sky130hd), Magic
with the kit's device generators, tclsh 8.6 with tcllib's json package, GNU make and patch,
the sky130A PDK under $PDK_ROOT, and gnuplot for the plot targets only.
