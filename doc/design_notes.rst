Design notes
============

These notes explain the servo loop as it is built now and keep every failure met on the
way, with its cause and fix. Unless an entry says otherwise, its runs are scratch runs of one
bench at one corner, nominal sample, on the schematic, with the kit's models loaded exactly as
``signoff sim`` loads them.

Servo loop
----------

Each servo node (NA, NB) is held at its reference by a two-stage Miller op-amp in the sense
of the specification. The first stage is ikatrim_servo: an nfet pair with a folded cascode
output that drives the master's gate line as a current, plus or minus 6.4 uA. The second stage
is the master PMOS of ikatrim_mirror with its cascode, and its load is the current-steering
array. The Miller capacitor is the 23 pF from the servo node to the gate line (``xfa``,
``xfb``), with 0.7 kohm in series. The op-amp's output is the servo node itself, fed back to
the non-inverting input, because the master inverts. The copy shares master A's gate line.

Around crossover the loop is type 1. The master and its Miller capacitor form the one
integrator, so the gain is Gm / (2 pi f CF) with the first stage's Gm of about 90 uS, and the
crossover sits near 0.5 MHz whatever the master's current (0.44 to 0.50 MHz at the gate line
over tt, ss_cold and ff_hot). The second pole is the master's
gm over the gate line and node capacitance. It is lowest at the master's lowest current
(keep-alive plus bleed, 29 uA), which is where the gate-line view reads its lowest margin. The
first stage has no slow internal node: by hand estimate its fold nodes sat near 100 MHz
before the fold sources grew fourfold for the offset (their wider drains load the fold
nodes more; that pole has not been estimated again, and the runs in the table below include
it), and
its nfet mirror near 3 MHz with a zero an octave above. Nothing inside the loop is a resistor above 200 kohm.

The gate line gets 6.4 uA either way whatever its level, from about 0.3 V up to 0.5 V below
VDD, so a step never waits on a slewing resistor. On the 256 to 768 step NA dips by about
50 mV at ss_cold and the gate line moves in one stroke (figure below).

Both servos compare their node with VREF. Referencing servo B to NA instead, so that only
its offset reaches the ladder, met the offset row but made every point of the DC sweeps 4.5
times slower at ff_hot (see the failure entries), and was taken out.

.. image:: plots/settle_256_768_ss_cold.png
   :width: 70%

The 256 to 768 step at ss_cold, the corner where the worst settling sample of the sign-off
run lies (nominal sample, ``make plots`` at commit b00a34d). NA dips by about 50 mV and is
back within a microsecond, while the gate lines move in one stroke. NB rises by about 50 mV
as the code's share leaves it and servo B pulls it back, and that excursion reaches the pin
through the ladder as the overshoot of about 3.5 uA, which decays with the servo nodes.

Two loop views
--------------

servo_ac breaks each loop by Tian's method at two places. The gate-line view sits between the
first stage's output and the master and copy gates. The node view sits between the master's
cascode drain and the servo node, where the Miller capacitor ends, so the master's local loop
through that capacitor crosses it. The node view's open loop still holds the first stage's
own loop through the Miller capacitor (node, first stage, gate line, capacitor, node), which
is positive feedback and gives that open loop one pole in the right half plane. Its loop gain
therefore starts at +90 degrees (taken as -270) and must rise through -180 degrees once, net,
while above unity, before its crossover. ``loopgain.tcl --open-rhp 1`` checks that count and
gives the phase margin at the crossover as usual. pm_min_deg is the worst of both views, both
loops and codes 0, 512 and 1023.

The two views pull the design in opposite ways. The gate-line view is weakest at the master's
lowest current, where the second pole is lowest. The node view crosses between 3 and 20 MHz,
where the drain pole of the master's cascode and the pole of the series resistor with the gate
line's capacitance sit. These runs led to the sizes used (scratch servo_ac, nominal sample,
worst of both loops and the three codes):

.. list-table::
   :header-rows: 1

   * - change, cumulative
     - gate view, ss_cold / ff_hot (deg)
     - node view, ss_cold / ff_hot (deg)
   * - folded first stage, 13 pF, 2.2 kohm, 4 pF on gate line B, master cascodes as the
       copy's (W 600 L 3)
     - 57 / 51
     - 32 / 25
   * - master cascodes W 200 L 1
     - 57 / 52
     - 50 / 56
   * - bleed doubled to 1.8 uA, 1.2 kohm, 19 pF
     - 62 / 60
     - 63 / 68
   * - masters W 500 L 1.58, copy cascode W 640 L 3.25 (compliance), servo B on NA
       through 47 kohm and 2 pF
     - 67 / 63
     - 60 / 65
   * - master cascodes W 100 L 0.5
     - 67 / 63
     - 62 / 70
   * - 8 pF on gate line B, 23 pF
     - 68 / 64
     - 63 / 72
   * - servo B back on VREF, no low-pass
     - 75 / 70
     - 62 / 69
   * - bleed 3.6 uA, 0.7 kohm in series with the Miller capacitor
     - 73 / 70
     - 69 / 73
   * - fold sources W 120 L 20, for the offset (``signoff sim signoff/ikatrim.toml servo_ac
       settle --corner ss_cold`` and ``ff_hot``, ``--samples 0``)
     - 73 / 67
     - 69 / 73

The master cascodes no longer share the copy cascode's geometry. They keep its W/L, so their
gate drive is close, and the copy's drain tracks the master's within the difference of the
two thresholds. We first took that difference for a gain error alone. The mismatch
contribution runs (section Area) showed that it also bends the transfer: at L 0.5 master A's
drain sat 60 mV below the copy's at tt, by an amount that moves with the code, and the
undrawn circuit read 0.20 LSB of INL. Master A's cascode is now W 200 L 1, which keeps the
two drains within 14 mV at code 512 and the node view above 63 degrees; master B's stays
at L 0.5.

NA - NB offset
--------------

Each servo's offset reaches the ladder, so NA - NB carries both. Every device of a first
stage counts, each referred to the input through its transconductance against the pair's.
The first stage runs at 3.2 uA a side with the fold sources at 6.4 uA and Gm near 90 uS:

.. list-table::
   :header-rows: 1

   * - devices
     - size
     - sigma referred to the input (mV)
   * - input pair, nfet_01v8
     - W 200 L 5, 1000 um2 each
     - 0.150
   * - fold sources, pfet_01v8_lvt, 0.3 V of degeneration
     - W 120 L 20, 2400 um2 each (first W 40 L 15, 600 um2: 0.130)
     - 0.065
   * - their resistors, res_high_po
     - W 2.85 L 410
     - 0.052
   * - nfet mirror, 0.15 V of degeneration
     - W 8 L 8
     - 0.107
   * - its resistors
     - W 1.41 L 202.7
     - 0.046
   * - one servo, root sum of squares
     -
     - 0.207 (0.236 with the first fold sources)

Two servos give 0.29 mV sigma for NA - NB by this budget, 1.2 mV at 4 sigma against the
specification's 1.5 mV. With the first fold sources the offset bench over the 30 seeds of the
offset_sigma row read 0.418 mV at tt (``signoff sim signoff/ikatrim.toml offset``, extracted
core), above the row's 0.375 mV; with servo B referenced to NA the same seeds had read
0.323 mV. Each change below was run over the same 30 seeds, so each sample keeps its draw
and the figures compare pair by pair:

.. list-table::
   :header-rows: 1

   * - change (both servos, and the VBS replica with the fold sources)
     - sigma of NA - NB, mV
   * - none, extracted core, as CI runs it
     - 0.418
   * - fold sources W 80 L 15
     - 0.349
   * - fold sources W 160 L 15
     - 0.315
   * - fold sources W 160 L 15 and their resistors W 5.7 L 820
     - 0.301
   * - fold sources W 120 L 20 (kept)
     - 0.336
   * - none, schematic core
     - 0.298
   * - fold sources W 80 L 15, schematic core
     - 0.250
   * - nfet mirror W 16 L 8, schematic core
     - 0.296
   * - nfet mirror resistors twice as long (0.3 V), schematic core
     - 0.294

The fold sources carried far more than the budget gave them, and the mirror far less. The
same seed draws a different mismatch with the schematic core than with the extracted one,
since the core's devices come first in the netlist and their number differs, so 0.298 and
0.418 are two sets of 30 draws of the same circuit, not two circuits. Thirty samples leave the
sigma uncertain by about 13 %, which is why the kept change leaves 10 % of margin on CI's own
draws rather than less. W 120 L 20 keeps the fold sources' W/L near the first one's and adds
less drain to the fold node than W 160 L 15 (servo_ac nominal: 67.2 degrees at worst at
ff_hot, 69.4 at ss_cold; settle 1.27 us and 1.29 us).

The area work of the second release measured each group's share of this offset with one
group drawn at a time, found the fold sources at 14 % and the pair at 54 %, and moved area
from the first to the second (section Area).

Code register
-------------

The code goes through ikatrim_ctrl, ten resettable flip-flops (sky130_fd_sc_hd__dfrtp_1)
behind hold muxes, before the decoder. A code on D is taken on a rising edge of CLK while
LOAD is high, and RST_N low clears the register to code 0 at once, clock or no clock. Every
switch of the array therefore moves once, a decoder delay after one clock edge, and never
while D is being driven. The clock may stop between loads; the benches run it for two cycles
around each load, and D and LOAD move on the falling edge half a cycle ahead.

RST_N should be released while LOAD is low. Each flip-flop's mux then feeds back its own 0,
so a release that falls close to a clock edge still leaves code 0, and the flow need not
time the reset's removal. With LOAD high, a release within the flip-flop's removal window
could take D on that edge or on the next one. The logic bench releases the reset with LOAD
both low and high, on and off an edge, and checks the code after the following load.

At power-up the register is held in reset while VDD ramps. Below about 0.8 V of VDD the
reset cannot pull every code net fully low (CODE8 and CODE9 drifted up to 0.45 V in the
start-up bench at ss_cold, with the buffers in front at half of VDD), but by then the bias is
still off and the pin carries at most 2.6 uA. From 3.5 us on every code net sits at 0 V
(``signoff sim signoff/ikatrim.toml startup --corner ss_cold --samples 0``, with the nets
written out in a scratch copy of the deck).

The stock OpenROAD flow places and routes register and decoder in a 43 um square with 70
cells (scripts/flow.tcl). The switch drives leave it as ports, so the flow sees them as
outputs with 4 ns of output delay and a 70 fF load, about the largest steering gate and its
wire. D and LOAD come with 6 ns of input delay, from a register of the digital block on the
same clock. The worst slack after detailed routing is the fast corner's hold, 0.32 ns; setup
at the slow corner has 2.4 ns.

Real-number model
-----------------

model/ikatrim.sv models the whole DAC, register and decoder included, as the circuit sums
its currents. With a code in the register, node A draws

    i_A = i_zero_A + sum of i_k over the branches k steered to NA + (V_NA - V_NB) * G(S)

where i_zero_A is node A's current at code 0 (the bleed), i_k each branch's current, and
G(S) the conductance through the R-2R ladder between the set S of legs on NA and the legs
and termination on NB. The ladder is fed by a current source, so a difference between the
two nodes only moves current from one set of legs to the other; G(S) is the sum of g_kj over
k in S and j outside it. V_NA and V_NB are VREF plus each servo's offset at its node's
current. The pin then carries

    i_pin = T(i_A) + g_out(i_A) * (V_pin - V_T(i_A))

where T is the mirror's transfer, copy against node A's current (master A carries KA more),
taken at 13 points from 3.6 uA to 106 uA and joined by cubic Hermite segments, because the
copy's threshold mismatch bends it with the square root of the current; V_T is the pin
voltage at which each point was taken and g_out the copy stack's output conductance.

Every parameter is measured in place in one deck, benches/model_blocks.sp, which wires the
converter's blocks in their own order with an ammeter between each master's cascode and the
core's servo node, so a seed draws the same mismatch as in the linearity sweep:

- i_k from node A's current at the codes that put one leg, the middle branch, or one more
  thermometer unit on NA, less the ladder term at that code;
- g_kj from the change of node A's current when servo B's reference is 2 mV lower, at each
  leg alone and each pair of legs (g_kj is half of G(k) + G(j) - G(k and j));
- T, V_T and both offsets at codes 0, 16, 32, 64, 128, 192, 256, 384, 512, 640, 768, 896
  and 1023;
- g_out from the pin current at code 1023 with the load's source at 0.9 V and 1.0 V, taken
  below that in proportion to the current, as a drain conductance goes.

The command bench ``model`` (scripts/model.tcl) runs that deck, writes the parameters, runs
the model over every code in Icarus with the pin's load solved as in the sweep, then runs
the linearity deck at the same corner and seed and prints the largest difference. Before
CI, scratch runs of the bench gave 0.0027 LSB at tt (nominal sample), 0.0048 and 0.0088 LSB
at ss_cold (samples 1 and 2) and 0.0043 to 0.0054 LSB at ff_hot (samples 1 to 3), each
worst near code 960 to 990; the model's DNL and INL agree with the sweep's within 0.003 LSB
(``signoff sim signoff/ikatrim.toml model --corner C --samples N``). In CI's run of commit
1f37301 the worst of the 24 samples was 0.013 LSB, at ss_cold sample 4.
The figures that the bench prints besides, such as ``mirror_ratio`` and
``output_resistance_mohm``, are the model's parameters. The planted fault that rounds the
copy's length to 1.6 um moves mirror_ratio from 0.997 to 0.981 at tt and the transfer error
from 0.27 % to 1.89 %, and the model follows it (0.0013 LSB).

The model is static: it holds no settling, glitches or noise, and the register in it is
the RTL. ``make records`` uses it for what CI cannot run, the linearity of 100 seeds at each
corner (doc/linearity_records.rst).

Failures met
------------

The entries up to "Settling plateau" belong to the first cut of the servo, which the
rebuild replaced; they are kept for the record.

Servo load mirror in triode
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first load mirror (pfet_01v8_lvt, W 3 L 20) needed 0.5 V of overdrive at 0.8 uA and
sat in triode with X1 at 1.41 V. The first stage gain dropped to about 25, so the
systematic offset followed the gate voltage and NA - NB moved by 4.3 mV over the codes.
A 1024-code sweep gave 0.6 LSB of INL at code 21. The load was given 0.36 V of overdrive and
the pair got cascodes, after which NA - NB moved by less than 0.7 mV over the codes at tt.
Their bias changed again later, see the ff_hot entry below.

Indirect capacitor into the VREF-side cascode
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The planned compensation fed the servo node's slope into the source of the VREF-side
cascode of the first stage. That node's impedance is 1/gm of a cascode that carries the
pair's own current, so the capacitor's path has a pole at gm/CM right where the zero
gm1/CM should be, and the two cancel. servo_ac gave a double integrator with phase margins
of -11 to -2 degrees at codes 0, 512 and 1023. The capacitor was removed. The zero now comes
from a resistor in series with the capacitor on X1.

Miller capacitor from the servo node straight to X1
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With a follower as second stage the path from X1 to the servo node inverts, so a capacitor
from the servo node to X1 looked like plain Miller compensation. The servo node is also the
non-inverting input, though, and the same capacitor closes a local positive loop around the
first stage that does not cross the probe at the gate line. Tian's method returned a loop
gain whose phase started at +90 degrees. A capacitor around the master, placed inside
ikatrim_servo from input to output, had the same fault. It now sits in ikatrim_mirror, on
the gate side of the probe.

Mirror pole in the crossover
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At 0.8 uA a side the load mirror's pole sat near 0.5 MHz and took 40 to 50 degrees at
crossover, so phase margins were 10 to 20 degrees. The mirror pole depends only on the
overdrive and L, so the first stage now runs at 6.4 uA a side with L = 8 loads, which puts
the pole near 3 MHz at the same offset. A 1 Mohm resistor between the follower and the gate
line kept the crossover at 0.45 to 0.75 MHz despite the larger gm, and servo_ac at tt gave
62 to 67 degrees. That reading was taken while the pair was still short of headroom, see
below.

Bias dead at power-up
~~~~~~~~~~~~~~~~~~~~~

The half cell that feeds the PMOS mirror of the bias had its cascode on VCN, and VCN itself
comes from that mirror. In the startup bench the bias stayed off, with VCN at 0.12 V and the
pin current at zero. The cascode was removed from that half cell. The startup bench at tt now
reaches 0.5 LSB of final 11 us after VDD passes 90 %.

Copy output resistance
~~~~~~~~~~~~~~~~~~~~~~

With L = 1 cascodes the copy stack gave about 8.5 Mohm at 1.62 V, so the full-scale current
moved by 0.93 LSB between 0.2 V and 1.0 V on the pin. The copy's drain moved by 10 mV over
that range and the copy itself has only about 0.1 Mohm at 0.3 V across it. The three
cascodes now have L = 3 at the same W/L (0.35 LSB, and 0.49 LSB up to 1.1 V), and the VCP
replica diode followed them to L = 3. Their gate capacitance moved no phase margin by more
than half a degree.

DC sweep falls back to gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every point of the 1024-code sweep needs gmin stepping, even when the code does not change,
so one sweep took about 7 minutes. The smallest case that shows it is the bias block with
the ladder root drawing its current through 46.9 kohm. With 30 kohm, or with VBN and VCN from
fixed sources, Newton converges directly. The cause was not found. Limiting the direct Newton
attempt to 10 iterations (itl2) halves the run time and changes no current by more than
1e-14 A over 128 codes.
The cause was found much later, and it is not the circuit (Every DC point was a new operating
point, below).

Servo pair in triode at ff_hot
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The pair's cascodes first sat on VCN. At ff_hot VCN drops to 1.0 V while the pair's common
source sits near 0.5 V, so the pair had almost no drain-source voltage, the first stage gain
fell to about 40 and the systematic offset followed the gate voltage. The linearity bench of a whole
sign-off run in the working tree gave a DNL of 15 to 24 LSB at ff_hot with 8 samples, and node A sat at 1.45 V at code 0 because
the follower could not lift the gate line high enough. Three changes fixed it: the follower is
an lvt device in weak inversion, the load mirror runs at 0.25 V of overdrive, and the pair's
cascode gate comes from a diode on the tail node, fed with 1.6 uA from PB, so the pair keeps
about 0.25 V at every corner. In a scratch sweep of codes 0 to 3 at ff_hot, NA - NB at code 0 went
from 20 mV to 3.7 mV with the first two changes. The whole sign-off run with all three gave
at most 0.20 LSB of DNL and 0.54 LSB of INL at ff_hot.

Phase margin against settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the full first stage gain restored the loop crossed near 1.1 MHz and the phase margin at
code 0 of loop A fell to 38 to 49 degrees. Loop A is worst at code 0 because its cascode then
carries only the bleed, so the bleed was doubled to about 1 uA. The resistor to the gate line
then sets the trade between margin and settling. These are the runs, one sample each, on the
schematic:

.. list-table::
   :header-rows: 1

   * - resistor to the gate line
     - phase margin tt / ss_cold / ff_hot (deg)
     - settling tt / ss_cold / ff_hot (us)
   * - 1 Mohm
     - 43 / 49 / 38
     - 0.86 / 2.27 / 1.63
   * - 1.5 Mohm
     - 54 / 57 / 50
     - 1.10 / 3.35 / 2.11
   * - 2 Mohm
     - 58 / 61 / 55
     - 1.32 / 4.23 / 2.04

The design uses 1.5 Mohm. Neither row is met yet, and both stand in signoff/pending. At
ss_cold the slew bypass conducts later, because the lvt threshold is higher, so the large
step is limited by the resistor for longer. The parasitic poles that cap the crossover lie
between 2 and 5 MHz: the load mirror, the master drain at low current and the gate line.

Settling plateau
~~~~~~~~~~~~~~~~

The first settling runs read 2.75 us at tt. The waveform showed a plateau after the step:
for about a microsecond the pin current sat 1.2 to 1.6 uA above final while the servo node
climbed back from a 160 mV dip. The resistor between the follower and the gate line limited
the current into the capacitor around the master to about 1 uA, whatever the first stage
did. Two diode-connected nfet_01v8_lvt across the resistor now carry the large steps and
leave small signals alone. settle at tt then gave 1.75 us with the phase margin unchanged.

First stage with lvt mirrors in the signal path
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The rebuild began as a current-mirror first stage: the nfet pair into degenerated
pfet_01v8_lvt diodes, mirrored to the gate line and through an nfet mirror. The lvt devices
need about 900 um2 each to keep their threshold spread out of the offset, and at 3.2 uA
their mirror pole fell near 0.5 MHz, inside the loop. servo_ac at tt gave 18 to 34 degrees
at the gate line. The pfet side was folded instead: lvt current sources on resistors feed the
pair's drains, and short lvt cascodes carry the signal on, so no large pfet is in the signal
path. The gate-line view went to 56 to 77 degrees in the same run.

The node view starts at +90 degrees
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first node-view runs printed phase margins near 400 degrees. The loop gain there starts
at +90 degrees because its open loop holds the first stage's positive loop through the Miller
capacitor (see Two loop views), and the unwrapped phase of a normal loop gain became
meaningless. loopgain.tcl had already been made to refuse a start outside -225 to +45
degrees. It now takes ``--open-rhp 1`` for these views, treats the start as -270 degrees and
fails unless the phase rises through -180 degrees once, net, above unity before the
crossover. A synthetic loop gain with one right-half-plane pole and a known 53 degree margin
is among its tests.

Master cascode drain pole in the local loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the master cascodes at the copy's size (W 600 L 3 and later W 640 L 3.25) the node view
read 25 to 45 degrees at ss_cold and ff_hot. At the code that empties a node its cascode
carries only the bleed, about 19 uS in weak inversion against near 0.8 pF at its source, a
pole near 4 MHz in a local loop that crosses near 3 MHz. At full scale the same cascode's
4 pF of gate capacitance made a pole near 40 MHz where that loop crossed 20 MHz. The master
cascodes were made short at the same W/L (W 100 L 0.5), the bleed was doubled to about
1.8 uA, and the series resistor of the Miller capacitor came down from 2.2 kohm to 1.2 kohm,
whose pole with the gate line's capacitance sat in the same range. The table in Two loop
views has the steps. A larger keep-alive (38.4 uA) helped the gate view by 4 to 5 degrees
but cost the node view 3 to 7 degrees and was not kept.

Low-pass in front of servo B against settling
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While servo B took NA as its reference, with its reference input (NF) tied straight to NA,
loop B's gate view read 61 to 62 degrees at code 1023 at tt, ss_cold and ff_hot. A 6.4 pF
capacitor on NF lifted it to 69 degrees at tt, but NB then lagged NA after every step
and settling went from 1.05 us to 1.54 us (256 to 768) and 1.79 us (287 to 799) at tt. 2 pF
keeps most of the margin (63 to 67 degrees at ff_hot and ss_cold) for 1.21 us and 1.38 us at
tt. The NA reference and its low-pass were later taken out (last entry).

A limited Newton attempt sent points into a transient operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With ``.option klu noopiter itl2=10`` the linearity sweep of the rebuilt circuit at tt gave a
DNL of 56 LSB at code 21. At that one code dynamic gmin stepping, true gmin stepping and
source stepping all failed within ten iterations, and ngspice fell back to a transient
operating point that had not settled, with NA at 0.993 V. Without ``itl2=10`` the same code
converges by gmin stepping. The DC-sweep decks first went back to ``.option klu noopiter``
alone. The linearity deck later took ``itl2=10`` again for time, with ``itl1=300`` in place of
the default 100 for each gmin step. Such a fallback leaves a spike of many LSB at one code,
so dnl would show it (see DC sweeps too slow for CI).

Why every DC point needs gmin stepping
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Continuing a DC sweep from a solved point still needs gmin stepping at every point. In a
scratch bisection, with both servos replaced by fixed gate voltages and the decoder by fixed
drives, Newton continued without gmin stepping only when either VCN was fixed or the VCP
replica's lvt diode had its body on its own source. With the loop closed, even through ideal
amplifiers, it failed again, with the steering switches at a few mV as the second review (S8)
found. Neither is a fault of the circuit, so the sweeps keep gmin stepping and KLU, and the
CI time is counted with it.
This bisection read the symptom and missed the cause: in ngspice's HSPICE compatibility every
point starts afresh, whatever the circuit (Every DC point was a new operating point). Why some
reduced cases seemed to continue without gmin stepping was not looked into again.

Copy stack at the edge of saturation at 1.62 V and 105 C
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The VCP replica's drop was set by the replica current through one resistor, so it followed
the resistor corner: 0.27 V with low resistors. That left the copy 0.10 V above vdsat, and
code 1023 moved 0.59 to 0.60 LSB over the pin range at ff and fs, 105 C, 1.62 V. Masters
and copy went to W 500 L 1.58 (the same 790 um2, W/L 316), the copy cascode to W 640 L 3.25,
and a divider now holds the replica's drop near 0.35 V at 1.62 V whatever the resistor
corner. Compliance at 1.62 V then read 0.31 LSB at worst over tt, ss_cold and ff_hot with 8
samples and at the hot crossings, nominal sample. The stretch row, to 1.1 V on the pin,
still reads 0.68 to 0.79 LSB at the hot corners; passive sizing cannot close it in 0.52 V.

Copy output resistance below 16 Mohm
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The specification asks the cascoded copy for at least 16 Mohm, and its row copy_rout waits
for the drawn mirror. The schematic copy already falls short near 1.0 V on the pin at 1.62 V
and 105 C. A scratch copy of the compliance deck that signoff sim writes at ff, 105 C,
1.62 V, low resistors (crossing ff_hot_low_supply, nominal sample, commit e7e6c6f), with its
sweep of the pin current at code 1023 written out, gives dV/dI over 0.1 V steps of 44 Mohm
from 0.2 V to 0.3 V, 31 Mohm from 0.7 V to 0.8 V, 22 Mohm from 0.8 V to 0.9 V and 10.1 Mohm
from 0.9 V to 1.0 V. The fall is steepest on the last step, where the pin leaves the copy
stack the least headroom (note above); the devices' operating points were not printed. The
full-scale change over the pin's range is still 0.30 LSB there, against 0.5, since the
current falls by 10 nA on the last step and by under 5 nA on each of the others. tt and ss
at 1.62 V and 105 C were not run. Nothing is changed for it yet, and the mirror_drawn row of
signoff/pending says so.

Layout: generated device drawn broken
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``magic::gencell_makecell`` drew a broken nfet (10.8 um wide instead of about 21, no guard
ring). The script now makes each device with ``magic::gencell`` in the top cell and reuses the
definition with ``getcell``.

Layout: metal 3 minimum area
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first DRC gave 42 met3.6 errors on via stacks, because a bare via2 pad is about
0.125 um2 against the 0.24 um2 minimum. Every stack through metal 3 now gets a 0.5 um square
pad.

Layout fault caught by LVS
~~~~~~~~~~~~~~~~~~~~~~~~~~

The planted short unit resistor was expected to show in dnl_core, but LVS compares resistor
lengths and fails it first, with both halves of unit T0 reported. The fault entry is judged on
LVS.

Layout: compact core
~~~~~~~~~~~~~~~~~~~~

The first LVS of the compact drawing left the sources of the middle-branch and root
cascodes open. Both are single-finger devices, and the script looked for a free place for
each source riser between the first and the last strip, which for one finger is the drain. The
search now ends at the last source strip.

The same run found the KA source's gate open, because the VBN riser on metal 3 started at
the lowest half-cell row and the KA gate strap lies 3.2 um below it. The riser now starts at the
lowest VBN strap of either array.

The first DRC gave tap spacing errors between the B bleed cascode and the bleed resistor ring.
The bleed and keep-alive cascodes had been pushed right because their drains, which leave
upwards and never enter the channels, were kept clear of the channel verticals like the
array's. Only the array cascodes' drains are now checked.

Core linearity fed through blocks that are not drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first core_linearity bench took VBN and VCN from ikatrim_bias and the switch drives from
the synthesised decoder. signoff then judged dnl_core as a schematic figure, since those two
blocks have no layout. The bench now drives the core alone: a replica of one unit and of the
cascode bias made of kit devices in the bench, and switch drives computed from the code,
each through 1 kohm.

Gain error from the short master cascodes
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the master cascodes shorter than the copy's, master and copy no longer see the same
drain voltage, and the copy's current at full scale fell 0.24 % short at tt (top bench), from
0.003 % with matched cascodes. Narrower master cascodes raise their gate drive and push the
masters toward triode: W 60 gave 0.79 % at tt and W 40 gave 17 % at ff_hot. Wider ones were
worse too: W 150 gave 0.37 % and W 200 0.44 % at tt. W 100 was kept (0.20 to 0.24 %
at tt, ss_cold and ff_hot). The worst sample at ss_cold reads 1.19 % and the crossing at ss,
-20 C, 1.98 V reads 1.46 %, against the 2 % of the function row.

DC sweeps too slow for CI
~~~~~~~~~~~~~~~~~~~~~~~~~

A clean-clone CI run with the whole DAC in the linearity bench managed 2.4 s a code with
eight sweeps side by side, about 40 minutes a sweep, and was stopped. In scratch runs of 64
codes at tt the decoder's devices alone took more than half of each gmin-stepped point:
0.94 s a code with the decoder, 0.61 s with ``itl2=10 itl1=300``, and 0.36 s with the switch
inputs driven from the code directly, all currents equal within 1e-15 A. The linearity bench
now wires the blocks without the decoder, whose outputs sit at the rails in DC. The decoder
is still in top, settle and startup, and its logic is tested on its own.

Servo B referenced to NA slowed the DC sweeps
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With servo B taking NA (through 47 kohm and 2 pF) as its reference, a clean-clone CI run
showed linearity sweeps of 40 minutes and more, and CI would not have fitted its two hours.
16 codes of the linearity bench at ff_hot took 97 s with that reference and 21 s with VREF,
both with gmin stepping at every point; the bias replica's body and the loop with ideal
amplifiers had been ruled out by then. Servo B went back to VREF. The offset row, met at
0.323 mV with the NA reference, now reads 0.418 mV; the gate-line view gained 6 to 10
degrees and the worst settle step went from 1.65 us to 1.48 us at ff_hot (scratch runs, nominal sample).

A step that empties a node cut its master's cascode off
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With both servos on VREF and a 1.8 uA bleed, top read a transfer error of 16 % at ff_hot
(nominal sample), all of it at code 1023. The step from 768 to 1023 takes the last of node
B's code away. Servo B raised gate line B past its final level, master B fell below its
keep-alive sink, and its cascode cut off, so nothing but the bleed pulled NB down while the
rising gate line pushed NB up through the Miller capacitor: the first stage's positive loop
of the node view, now without the master's loop around it. NB sat near 1.06 V for 3 us and
then fell to 0.73 V. Doubling the bleed again (3.6 uA on each node, and the zero-code output
with it) keeps the cascode on; top then read 0.27 to 0.31 % at tt, ss_cold and ff_hot. The
settle bench never steps into an empty node, which is why it did not show this. The same
change with 0.7 kohm in series with the Miller capacitor, in place of 1.2 kohm, lifted the
worst phase margin at ss_cold from 60.8 to 69.1 degrees (servo_ac, nominal sample).

Every DC point was a new operating point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

One nfet diode fed from a current source went to gmin stepping at every point of a sweep of
an unconnected source, so the circuit was not the cause. ngspice reads the kit in HSPICE
compatibility (``ngbehavior=hsa``, which signoff sets for sky130), and in that mode its
``.dc`` solves each point as a new operating point from the junctions' initial voltages; with
``noopiter`` that is gmin stepping at once. Without the compatibility mode the same decks
converged from the previous point, but that mode also reads the kit's binned models
differently (W/nf binning), so it is not used. An event-driven instance in the circuit makes
ngspice start each point from the one before and fall back to the operating point only where
that fails. The DC-sweep decks (linearity, core_linearity, compliance) now hold one
adc_bridge on a grounded node, which draws no current and drives nothing.

A point started from its neighbour stops as soon as a Newton step is inside the tolerance.
At the default reltol some codes stopped short: the whole DAC at tt, decoder included, read
up to 8.7e-10 A (0.009 LSB) from an operating point solved afresh at the same code, on the
codes below 128 with bit 0 low. With ``reltol=1e-6 vntol=1e-10`` every one of the 1024 codes
at tt agrees with the old sweep, gmin stepping at every point, within 1.9e-13 A, and DNL and
INL agree to six digits (scratch runs of the linearity deck, schematic core, nominal
sample). A full sweep of the whole DAC then takes 35 to 67 s at the three corners, from about
18 minutes, and 75 s at ff_hot with the extracted core (``signoff sim signoff/ikatrim.toml
linearity compliance --corner ff_hot --samples 0``: DNL 0.032 LSB, INL 0.29 LSB, compliance
at 1.62 V 0.30 LSB). The decoder's devices are back in the linearity bench, which now sweeps
ikatrim_dac itself; about 45 of the 1024 points still fall back to gmin stepping, where many
switch drives change at once.
A clean-clone CI run of commit 51907d1 then took 1412 s on 8 cores, planted faults included,
against about an hour and three quarters before.


Start-up slower with the larger fold sources
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the fold sources at W 120 L 20 the start-up at ss_cold went from 8.8 us to 11.9 us
(``signoff sim signoff/ikatrim.toml top startup --corner ff_hot,ss_cold --samples 0``; ff_hot
6.6 us). A scratch rerun of that deck with the bias lines written out shows why: VBS follows
VDD up through its replica diode while nothing pulls it down, and comes down only once VBA is
up, at about 5.4 us, through the replica leg's 6.4 uA into five gates of 2400 um2 (the four
fold sources and the replica). It reaches 0.38 V near 14 us. Until then the fold sources are
off, the first stages cannot pull the gate lines down, and NA sits near 0.33 V. On the way
the pin passes its final 80.6 uA and peaks at 118 uA at 13.4 us, then settles. The design aim
of 15 us and the start-up row's 20 us still hold; a faster VBS (more replica current, or a pull-down
while VBA comes up) is left for a later change.


Servo nodes held by sources never converged
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first block bench for the model held the core's NA and NB with voltage sources and left
the mirror and servos on nodes of their own. Under ``ngbehavior=hsa`` its first operating
point failed every time: gmin stepping, source stepping and the transient operating point
all gave up, with a singular matrix at a unit's source node. Without the compatibility mode
the same deck converged, but signoff reads the kit in that mode. Loading the mirror's nodes
with 20 kohm so that both servos closed their loops did not help. The branch currents are
now measured in the closed loops, as the DAC runs, and the ladder's conductances by moving
servo B's reference by 2 mV instead of the node itself.

A fallback that failed
~~~~~~~~~~~~~~~~~~~~~~

The block bench first walked its codes one bit a step, the ladder codes in Gray order, so
that each point would start close to the one before. At tt that worked once ``itl1=1000``
gave every gmin step more Newton iterations (at the default 100 a fallback failed at 128 to
384). At ff_hot it did not: samples 1 and 2 stopped at codes 1 and 51, where the point
started from its neighbour, gmin stepping, source stepping and the transient operating
point all failed. The same walk with plain voltage sources in place of the controlled ones
stopped at codes 56 and 768 of sample 1, and an operating point solved afresh at each of
those two codes failed as well. A nested sweep had failed at tt already. The codes now go
in rising order, as in the linearity sweep, whose fallbacks had never failed in CI: 80 codes
held, the 64 ladder codes again with servo B's reference 2 mV lower, and code 1023 with the
pin's source at 1.0 V. At ff_hot sample 1 that took 34 s with 12 fallbacks, all of which
recovered, and the bench then passed at ff_hot with three samples. The linearity sweep keeps
Gray order, which took a sweep at tt from 83 s to 51 s with every current equal within
1e-12 A, and it passed at ss_cold with two samples and at ff_hot with four (``signoff sim
signoff/ikatrim.toml linearity --corner C --samples N``). Both decks now set ``itl1=1000``.

Icarus reads a string wrongly
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

In Icarus 13 ``$fscanf`` with ``%s`` into a ``string`` variable left it empty, and every
comparison with it failed at run time, so the model's parameter reader takes the name into
a packed vector. ``$isunknown`` of a concatenation returned 1 for known values, so the model
tests its switch drives with a reduction XOR.

Compliance windows lost their last point
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A plots-only copy of the compliance deck, written out point by point, showed that the
sweep's points at 1.0 V and 1.1 V lie a rounding error above those voltages, so the
``.meas`` windows that ended there left out their last point, where the current falls
fastest. At ff_hot with VDD at 1.62 V (nominal sample) the bench read 0.303 LSB where the
spread to 1.0 V is 0.336 LSB, and 0.628 LSB where the spread to 1.1 V is 0.785 LSB; at tt
0.170 for 0.176 (``signoff sim signoff/plots/ikatrim_plots.toml compliance_curve``). The
compliance figures of earlier runs, in doc/crossings.rst among them, are therefore low by
up to 0.03 LSB, and the stretch figures by up to 0.16 LSB. Every window now ends 10 mV past
its last point.

CI time with the model
~~~~~~~~~~~~~~~~~~~~~~

The model bench adds 24 runs of its block bench and a full sweep, 77 to 240 s each under
CI's load. Three changes made room for it. top, settle and startup run with a 50 ns maximum
step in place of 2 to 5 ns, which made each about 2.5 times cheaper with every figure within
0.002 us for settle and start-up and top's transfer error and supply current unchanged to five digits (scratch runs at ss_cold and tt, nominal sample).
The linearity sweep walks the codes in Gray order (A fallback that failed). The block bench
takes one pass over 80 codes in place of a walk. CI on a clean clone of commit 1f37301 then
took 1440 s on 8 cores, against 1412 s to 1554 s for the earlier design without the model,
the register, the logic bench and the flow. Putting the DAC ahead of the drive buffers in
top, settle and startup made their samples the same dies as in the linearity and model
benches; the worst transfer error over 4 samples went from 1.15 % to 0.79 % with it.

Output conductance taken outside the pin's range
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The block bench first took the copy's output conductance with the load's source at 0.9 V
and 1.0 V, which put the pin at 1.006 V and 1.106 V, where the copy stack runs out of
headroom at 1.62 V. At ss_cold the model then read 1.52 LSB between 0.2 V and 1.0 V on the
pin at code 1023, against 0.21 LSB from the compliance bench, and the linearity comparison
could not see it, since its pin stays near 0.9 V to 1.0 V. The conductance is now the chord
from about 0.2 V to 1.0 V on the pin, and the bench prints the spread it implies
(``compliance_lsb``, 0.223 LSB at ss_cold against the bench's 0.21, scratch run, nominal
sample).

Large steps
-----------

A step that takes most of the code off a node leaves that node's master feeding its old
current into it. Servo A must raise gate line A by about 0.12 V to cut 102 uA, and almost all
of that charge comes through the 23 pF Miller capacitor, so NA climbs with the gate line, by
0.17 V to 0.19 V on 1023 to 0. Once the code is gone only the 3.6 uA bleed pulls NA back, the
copy is cut off meanwhile, and the pin overshoots when the loop finally takes over. Before
the clamp the 1023 to 0 step took 7.5 us to settle at tt and ff_hot, with the pin up to 225
LSB away from final. 0 to 1023 does the same to NB, whose rise reaches the pin through the
ladder, and a reset is the same as loading code 0. More gate drive would only lift the node
further, so we stop the node from running away instead of helping it back.

Node clamp
~~~~~~~~~~

ikatrim_clamp hangs on each servo node (``xca`` on NA, ``xcb`` on NB in ikatrim_converter)
and sinks current from it to VSS once the node is about 57 mV above VREF. It is a small
comparator with a current output. An nfet pair compares the node with VREF, and the VREF side
is four times wider, so the pair balances with the node above VREF. The node side's drain
current is mirrored four times by lvt pfets into G, against a sink of 12.8 uA (eight
amplifier units on VBA), which is the mirrored current at balance. Below the threshold the
sink is in triode and holds G near 50 mV. Above it the surplus flows into a diode that the
clamp device mirrors twenty times onto the node. On 1023 to 0 at ff_hot NA peaks 0.12 V
above VREF for about 20 ns and then sits near 70 mV above it while the clamp carries the
master's excess and servo A raises the gate line at its own rate. The clamp lets go after
about 0.7 us and NA is back at VREF after 1.3 us, while the pin settles as after a small
step (from a scratch copy of the settle deck that writes out NA, gate line A and G). The pin
never sees the clamp, since it is on the node and not on the copy.

The threshold follows VREF and hardly moves with the corner, and VREF sees only gates. The
node sits at VREF whenever the code is steady, so the clamp leaks the same current at every
code. Its leakage only adds to the zero-code output, and at most 0.53 nA at ff_hot it is
0.005 LSB. From the clamp's own bench (``signoff sim signoff/plots/ikatrim_plots.toml clamp
--corner C --samples 0``, circuit of commit abde67a, VBA from four unit devices at 6.4 uA):

.. list-table::
   :header-rows: 1

   * - corner
     - node above VREF for 1 uA (mV)
     - for 50 uA (mV)
     - leakage at VREF (nA)
   * - tt
     - 57.1
     - 72.4
     - 0.005
   * - ss_cold
     - 57.2
     - 70.2
     - 0.001
   * - ff_hot
     - 59.8
     - 78.9
     - 0.49
   * - ff_hot, 8 samples (``--samples 8``)
     - 56.8 to 65.4
     - 76.9 to 85.8
     - 0.44 to 0.53

Each clamp draws about 12 uA from VDD. Supply current at code 1023 (top, nominal sample)
went from 0.375 mA to 0.400 mA at tt, 0.393 mA at ss_cold and 0.406 mA at ff_hot. The clamps
are off at the servo_ac operating point and sit on the servo node side of its node probes.
The worst phase margin, nominal sample, reads 69.8 degrees at tt, 69.2 at ss_cold and 67.2
at ff_hot, against 69.9, 69.4 and 67.2 on the circuit of commit f72cb24 (``signoff sim
signoff/ikatrim.toml servo_ac --corner C --samples 0`` on each, and top for the supply
current).

Figures
~~~~~~~

The settle bench now adds 768 to 0, 0 to 1023 and 1023 to 0 after its four small steps, and
then the carry both ways (512 to 511 and 511 to 512), all loaded through the register. For
each step scripts/steps.tcl prints the settling time to 0.5 LSB and the largest excursion
beyond final. An excursion counts from the moment the pin has come within 0.5 LSB of final or
passed it. Before that only a move beyond the old level, away from final, counts, taken from
the old level. For the carry it also prints the glitch area, the integral of the distance
from final up to the settling time.

Nominal sample, settling time in us and excursion in LSB, before the clamp and with it:

.. list-table::
   :header-rows: 1

   * - step
     - tt before
     - tt with clamp
     - ss_cold before
     - ss_cold with clamp
     - ff_hot before
     - ff_hot with clamp
   * - 768 to 0
     - 5.15, 172
     - 1.30, 37
     - 1.35, 40
     - 1.38, 42
     - 7.45, 132
     - 1.36, 33
   * - 0 to 1023
     - 3.32, 112
     - 1.56, 60
     - 1.57, 51
     - 1.63, 55
     - 3.14, 133
     - 1.58, 57
   * - 1023 to 0
     - 7.51, 225
     - 1.41, 37
     - 1.49, 40
     - 1.46, 40
     - 7.53, 147
     - 1.49, 37

The carry is left as it was. Nominal sample, excursion in LSB, glitch area in LSB x us and
time to 0.5 LSB in us:

.. list-table::
   :header-rows: 1

   * - step
     - tt before
     - tt with clamp
     - ss_cold before
     - ss_cold with clamp
     - ff_hot before
     - ff_hot with clamp
   * - 512 to 511
     - 36.4, 0.68, 0.060
     - 36.3, 0.68, 0.061
     - 36.5, 0.60, 0.047
     - 36.3, 0.60, 0.047
     - 32.5, 0.74, 0.072
     - 32.4, 0.74, 0.072
   * - 511 to 512
     - 42.0, 0.79, 0.064
     - 41.8, 0.79, 0.063
     - 40.3, 0.66, 0.043
     - 40.1, 0.67, 0.074
     - 39.6, 0.89, 0.064
     - 39.6, 0.89, 0.064

"With clamp" is ``signoff sim signoff/ikatrim.toml settle --corner C --samples 0 -j 1`` on
the circuit of commit abde67a (the later commits change comments and documents only).
"Before" is the circuit of commit f72cb24 in a scratch copy of this settle deck whose large
steps were each given 10 us, since 3.5 us windows cannot hold a 7.5 us settling, put through
scripts/steps.tcl with the same windows stretched to match. The 511 to 512 step at ss_cold
now reaches 0.5 LSB at 0.074 us in place of 0.043 us; the glitch itself is unchanged.

Over four samples (``--samples 4``) the row settling_large reads 1.56 us at tt (sample 4),
1.63 us at ss_cold (sample 3) and 1.60 us at ff_hot (sample 2), against 2 us. The rows
settling and settling_steps read 1.26, 1.30 and 1.28 us in the same runs, as before. The
reset was not run on its own. It clears the register, and the switches then move exactly as on
a load of code 0.

A slow clamp passed a bump to the pin
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first clamp had a 3.2 uA tail and a 6.4 uA threshold sink (commit 9cfd6f9). It met the
new row (1.62 us at ss_cold sample 4 and 1.61 us at ff_hot sample 3, ``--samples 4``), but
the 768 to 256 step at ff_hot now rose 6.1 uA above final about 80 ns after the load, an
excursion of 61 LSB where the circuit without clamps gave 38. A scratch copy of the settle
deck that writes out NA, gate line A and G shows why. NA rose to 70 mV above VREF before G
came up, and the clamp then pulled NA back by 19 mV below its peak. Gate line A followed NA
through the Miller capacitor and the copy passed it to the pin. With the tail and the sink
doubled the clamp keeps up, and the same step reads 34 LSB at ff_hot with its settling
unchanged (1.20 us), for 6 uA more from VDD in each clamp.

A short mirror turned the clamp on too early
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

To speed up the first clamp its lvt mirror went from W 4 L 1 to W 2 L 0.5. The short devices
source more than four times the pair's current at rest, so G rested at 0.12 V and the leakage
at ff_hot rose from 0.55 nA to 2.3 nA. On 768 to 256 the clamp already held NA near 30 mV
above VREF, where the gate line needs NA to rise with it, and at ff_hot the large steps took 2.04 us (768 to 0), 1.83 us (0 to 1023) and 2.21 us (1023 to 0), nominal sample.
The mirror went back to W 4 L 1.

A plain step read an excursion
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first excursion measure counted every distance from final after the pin came within the
settling band. A plain exponential then read up to 0.5 LSB, the width of the band at the
first point inside it. Distances inside the band no longer count, so a step that never leaves
the band again reads 0, and the tests include such a step.

Large steps at the slow hot crossing
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row settling_large binds at tt, ss_cold and ff_hot only. At ss, 105 C, 1.62 V with high
resistors, a crossing that those corners do not reach, the settle bench alone (datasheet run
C, nominal sample) reads 2.18 us for 0 to 1023 and 2.03 us for 1023 to 0, and a reset moves
the switches as 1023 to 0 does. 768 to 0 takes 1.88 us and the four small steps 1.64 to
1.77 us. Slow transistors at 105 C and 1.62 V lower the transconductance of the first stage
and of the master, so the loop crosses lowest there. servo_ac at that crossing puts the
crossover of the gate-line views at 0.37 to 0.38 MHz with at least 71 degrees, against 0.51
to 0.52 MHz at ss_cold (``signoff sim`` of servo_ac at each, nominal sample, on the circuits
of commit e7e6c6f). The ratio, 0.72, is close to that of the settling times of 0 to 1023,
1.66 us at ss_cold (datasheet run F) against 2.18 us. Nothing is changed for it yet, and the
miss stands in signoff/pending as settling_large_crossing.

Power-down
----------

EN low powers every analog block down and leaves the register holding its code. The
register passes EN on as PWR (through a kit buffer) and PWR_N (through a kit inverter), with
no clock, and ikatrim_converter takes both. The switches sit in a block of their own,
ikatrim_power, placed last in ikatrim_converter. That way no other block changes its ports,
the model's block bench still wires the blocks as before, and the blocks above it draw the
same mismatch for a seed as they did. The one switch outside it is the header of the VCP
divider in ikatrim_bias.

.. list-table::
   :header-rows: 1

   * - net
     - with EN low
     - device
     - why this size
   * - IREF (VBN)
     - to VSS
     - nfet W 2 L 1, gate PWR_N
     - sinks the reference's 12.8 uA at about 25 mV, since the system may keep driving IREF;
       L 1 keeps its leakage awake far below a part in 10^4 of IREF, which would scale every
       branch
   * - VBA, VCN
     - to VSS
     - nfet W 1 L 1
     - only their own leakage once PB is high
   * - PB, VCP, VBS, VBC
     - to VDD
     - pfet W 1 L 1, gate PWR
     - only their own gate charge; VBS and VBC go up so that no lvt fold source or cascode
       is left half on at ff_hot, where the lvt threshold is 0.21 V
   * - GA, GB
     - to VDD
     - pfet W 2 L 0.5
     - takes gate line A from 0.70 V to within 20 mV of VDD in 0.6 us at tt, Miller
       capacitor included; it sits on the gate line itself
   * - NA, NB
     - to VDD
     - pfet W 2 L 1
     - only leakage asleep; awake its leakage lands on the pin, so L 1
   * - VCP divider
     - opened at its top
     - pfet W 100 L 0.5 in ikatrim_bias, gate PB
     - see below

With IREF at VSS every array source, keep-alive and bleed is off, and with PB at VDD the
bias mirror stops feeding VCN and VBA. VBA at VSS turns off the servo tails and the fold
replicas, and VBS and VBC at VDD turn off the fold sources and fold cascodes. Both gate lines
at VDD turn off masters A and B and the copy, and VCP at VDD turns off all three cascodes.
The other nodes (the fold nodes, DA, DB, DC, the replica sources PS, SS and CX) are then
left between devices that are all off, so none of them is a path from VDD to VSS, which the
supply current asleep bears out. Only the VCP divider, about 90 kohm from VDD to VSS, would
keep drawing 20 uA, and it gets its own switch.

The divider's header has its gate on PB rather than on PWR_N, so ikatrim_bias needs no new
port. Awake, PB is the gate of the bias mirror's diode (xp0, W 8 L 2 at 6.4 uA), and the
header has 50 times its W/L at the same gate voltage, so it sits deep in triode. It drops
7.5 mV at tt, 6.3 mV at ss_cold and 9.1 mV at ff_hot, which first lowered VCP by 6 to 9 mV
and the compliance stretch figure at ff_hot and 1.62 V from 0.785 to 0.817 LSB. The
divider's top resistor (``xrp``) is now 2 % shorter, so that the header and the resistor
together match the old top resistor. VCP is then 0.7349, 0.4274 and 1.0888 V at tt, ss_cold
and ff_hot against 0.7349, 0.4266 and 1.0900 V before the header (an operating point of the
converter at code 768, from a scratch deck). Asleep, PB goes to VDD and the header opens.

We clamp NA and NB to VDD, not to VREF. Clamped to VREF, the 23 pF Miller capacitors would
sit between VDD and the shared VREF, so entering power-down would push about 50 pC into VREF
and any ripple on VDD would reach every active copy on it. With NA and NB at VDD both plates
of each capacitor sit at VDD, and no node rises above VDD, as NA would if it floated while the
gate lines rise. An EN switch in each Miller path would keep the capacitors' charge for the
wake-up. On the servo-node side it did not (Failures met, below). On the gate-line side it
would need a new port on ikatrim_mirror, which the model's block bench wires directly, so we
did not build it.

Results
~~~~~~~

Nominal sample, schematic blocks with the extracted core, on the sources of commit f996cd9
(run F of the section Supply rejection). The figures come from ``signoff sim
signoff/ikatrim.toml BENCH --corner CORNER --samples 0 -j 1``, with BENCH power_down or
startup as named in the first column.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
     - limit
   * - supply current with EN low, uA (power_down)
     - 0.035
     - 0.027
     - 0.229
     - 1 at tt, 10 at ff_hot
   * - pin current with EN low, pA (power_down)
     - 0.95
     - 0.76
     - 7.8
     - 0.1 uA
   * - NA and NB with EN low, V (power_down)
     - 1.80, 1.80
     - 1.62, 1.62
     - 1.98, 1.98
     -
   * - EN high until the pin stays within 0.5 LSB, us (power_down)
     - 9.92
     - 13.94
     - 8.53
     -
   * - supply ramp / EN wake-up / ``ready_us``, us (startup)
     - 8.10 / 10.20 / 10.20
     - 12.06 / 13.94 / 13.94
     - 6.82 / 8.49 / 8.49
     - 20
   * - wake-up excursion above final, LSB (startup)
     - 138
     - 452
     - 318
     -
   * - supply current awake at code 768, mA (power_down)
     - 0.374
     - 0.367
     - 0.381
     -

The supply current asleep is leakage, and it still falls slowly through the window (19 nA at
its end at tt). The power_down bench keeps the reference current flowing into IREF, from its
own supply, so it is not part of that figure.

The wake-up takes as long as it does for two reasons. First, IREF has to charge the gates of
the whole array, about 80 pF, from the reference's 12.8 uA, which takes about 2 us at tt
before any branch conducts. Second, the servo sees NA at VDD and holds gate line A high, so
the master is still off when the array turns on. The array then pulls NA and gate line A down
together through the Miller capacitor, and the master conducts only after gate line A has
fallen about 1.1 V, by which time NA is at 0.28 V (tt, 17.3 us in the power_down run, EN
rising at 15 us). NA stays near 0.48 V for about 2 us and then climbs back to VREF at about
0.15 V/us, and all through that climb the master carries the Miller capacitor's charge on top
of the array current. The copy passes it to the pin, up to 94 uA against a final 80.3 uA at
tt. That is the excursion in the table.

Shared VREF
~~~~~~~~~~~

shared_vref puts one copy asleep and one at code 768 on a VREF fed through 1 kohm, with 50 mV
of 20 MHz ripple on VDD; the figures are the active copy's, nominal sample, from the
command of ``make shared-vref`` run for its three corners side by side (run V, commit 7fad511). Its mean is read as in supply_rejection, from two time
steps, here 0.25 and 0.125 ns.

.. list-table::
   :header-rows: 1

   * - shared_vref (run V)
     - tt
     - ss_cold
     - ff_hot
   * - mean shift of the active pin, LSB
     - -0.19
     - -0.05
     - 0.25
   * - peak-to-peak ripple of the active pin, LSB
     - 379
     - 409
     - 307
   * - VREF ripple, mV peak to peak
     - 20.4
     - 25.3
     - 18.9

At ss_cold a scratch copy of the deck without the sleeping copy reads -0.24 LSB, 416 LSB
and 24.6 mV (steps of 0.25 and 0.125 ns, see the last failure below), and VREF ripples by about as much at tt (23.2 mV), so the ripple on VREF comes
from the active copy itself: VDD's ripple reaches VREF through the gates that hang on it, and
1 kohm does not hold it. The sleeping copy, whose Miller capacitors have both plates at VDD
(design review, row U14), adds nothing that these figures can tell.

The locked rows with EN held high read as before (run F, nominal sample, tt, ss_cold and
ff_hot): phase margin 69.8, 69.2 and 67.2 degrees (servo_ac), worst settling of the four
steps 1.25, 1.28 and 1.26 us (settle), transfer error 0.274, 0.236 and 0.305 % and supply
current 0.400, 0.393 and 0.406 mA at code 1023 (top), and compliance 0.175, 0.223 and 0.161
LSB (compliance).

Failures met
~~~~~~~~~~~~

**Supply current asleep rang from point to point.** The first power_down runs read i(vdd)
alternating between +23 uA and -23 uA at every time step once asleep, a trapezoidal
integration artefact on a supply with large capacitors across it. The mean over the window
was right (28.5 nA at tt), but a mean of a ringing trace is not a figure we want to judge.
The bench now runs with ``.option method=gear``, which gives a smooth trace and 28.6 nA
(``signoff sim signoff/ikatrim.toml power_down --corner tt --samples 0``, before and after).

**The wake-up excursion is far above 1 LSB.** It is 139 LSB at tt, 453 LSB at ss_cold and
336 LSB at ff_hot (startup, nominal sample, table above). We tried a dump path at the copy's
drain (commit 3316601, ikatrim_dump). A comparator with a 4 to 1 input pair on a 1.6 uA tail
from VBA watched NA against VREF, and two NAND cells and a flip-flop with asynchronous set
turned an lvt pfet from DC to VSS on while asleep and off at the first rise of the comparator
after NA had fallen below its threshold. With its gate at VSS the dump device pulled DC below
VCP, so the copy's own cascode turned off and the copy's current went to VSS. At tt it held
the pin at zero until NA was about 60 mV below VREF, which cut the charge above final from
29.4 pC to 1.7 pC (the pin current above final, integrated from the wake-up's trace). But its peak rose from 139 to 177 LSB at the release, where NA
was still climbing and DC had to rise by 0.57 V, and the wake-up time stayed at 9.85 us
(startup at tt). Worse, top at ss_cold kept the pin near zero at every code (35 nA at code
1023), so the flip-flop had come out of the operating point in its dump state, and nothing
clears that state while EN stays high from power-up. The converter has no reset of its own to clear it
with, so we took the dump path out again (commit d620c0b). A dump path that works needs a
power-on reset and a release that waits until NA is within a few mV of VREF, which a
comparator with a safe offset cannot tell. The excursion stands as a figure.

**The Miller-path switch on the servo-node side lost its charge.** As a second attempt at the
excursion (commit 3e592e3), an lvt pfet of W 64 L 0.35 (200 ohm at ss_cold, taken out of the
Miller resistor, which went from 0.74 to 0.6 kohm) sat between each servo node and its Miller
capacitor, gated by PWR_N, with its well on the capacitor's side. The open plate rose with the
gate line to 2.05 V at tt, but it sat 0.25 V above the switch's gate at VDD, and the switch
let it down to 1.91 V within the 6 us asleep, so most of the working charge was gone before the
wake-up. The crash then took NA to 0.34 V, and the pin peaked at 111.8 uA against 94 uA without
the switch (``signoff sim`` of a scratch copy of startup that writes NA, gate line A and the
open plate, tt). We took it out again (commit 0217cd2). A switch on the gate-line side would
keep every node below VDD, but see above.


**The node clamps leaked once asleep.** With the clamps and power-down merged, the supply
current with EN low rose from 0.029 uA to 0.297 uA at tt and from 0.081 uA to 3.94 uA at
ff_hot (power_down, nominal sample, commit 8c2a92f). Asleep, VBA is at VSS, so the clamp's
threshold sink is off and the leakage of its lvt mirror lifts G. The clamp device then sinks
twenty times that leakage from its node, which the power-down switch holds at VDD, and NA sat
at 1.965 V at ff_hot instead of 1.98 V. The clamp now takes PWR_N, and an nfet of W 1 L 1
holds G at VSS while asleep. The current with EN low is back to 0.035 uA at tt and 0.229 uA
at ff_hot, with NA and NB at VDD (the same bench and corners on the fixed circuit).

Supply rejection
----------------

The IP sits beside noisy logic, so its pin must hold its mean against ripple on VDD. The
bench supply_rejection feeds VDD to the IP alone, with the reference current, VREF and the
interface buffers on a supply of their own. It gives the small-signal response from VDD to
the pin current at codes 0, 512 and 1023 from 10 kHz to 100 MHz, and runs 50 mV of sine
ripple at 1 MHz and 20 MHz at codes 768 and 1023. scripts/ripple.tcl averages the pin
current over whole ripple periods and subtracts its mean over the quiet start of the same
run. Each case runs at two time steps (4 and 2 ns at 1 MHz, 0.5 and 0.25 ns at 20 MHz) and
the script extrapolates to zero step, because the mean that a run gives is off by an amount
first order in its step (shown below). Read at 0.25 ns alone, the finer step, the mean at
20 MHz and code 1023 is off by 0.7 to 4.2 LSB (``shift_1023_20mhz_step_lsb``). The project's row ripple_shift holds the
largest shift at 0.5 LSB with two mismatch samples at tt, ss_cold and ff_hot.

What the circuit does
~~~~~~~~~~~~~~~~~~~~~

The mirror of the second release is the first release's (see What is built below). Nominal
sample, ``signoff sim signoff/ikatrim.toml supply_rejection --corner CORNER --samples 0 -j 1``
on the sources of commit f996cd9 (run F):

.. list-table::
   :header-rows: 1

   * - supply_rejection, nominal sample
     - tt
     - ss_cold
     - ff_hot
   * - largest mean shift, LSB (case)
     - -0.10 (1023, 20 MHz)
     - 0.17 (1023, 1 MHz)
     - 0.49 (1023, 20 MHz)
   * - error of the 20 MHz mean at code 1023 read at 0.25 ns alone, LSB
     - 1.05
     - 4.16
     - 0.72
   * - peak-to-peak at 20 MHz, codes 768 / 1023, LSB
     - 378 / 464
     - 416 / 510
     - 306 / 382
   * - peak-to-peak at 1 MHz, codes 768 / 1023, LSB
     - 81 / 86
     - 73 / 78
     - 73 / 80
   * - VDD to pin at code 1023, 1 MHz / 20 MHz, uA/V
     - 91 / 473
     - 69 / 519
     - 84 / 387

The row holds the shift over two mismatch samples; in CI's run of commit 9dbdb05 its worst was
0.33 LSB, at ff_hot sample 1.

The shift of 3.0 LSB at tt and 14.5 LSB at ss_cold that was measured on the first release
outside the project's benches does not come out of this one, and the time step explains it.
A scratch copy of run F's ss_cold deck ran code 1023 at 20 MHz at 1 ns and 0.125 ns as well.
Read at one step, the shift is 13.8, 8.3, 4.1 and 2.0 LSB at 1, 0.5, 0.25 and 0.125 ns,
halving with the step, and the extrapolations from 0.5 and 0.25 ns and from 0.25 and
0.125 ns agree at -0.03 and -0.04 LSB. The 14.5 LSB measured outside is what a single run
at about 1 ns reads. We did not find how that measurement was made, so this stays our
reading of it. With the mean within its row, the work went into the ripple, where the aim
was a tenfold cut at 20 MHz, to 38 to 51 LSB.

Why the ripple is there
~~~~~~~~~~~~~~~~~~~~~~~

Above the loop's crossover (0.3 to 0.5 MHz) the Miller capacitor ties gate line A to NA,
which has no path to VDD. Master A and the copy share the gate line and both have their
sources on VDD, so VDD's ripple lands on their source-gate voltage, and the copy passes it to
the pin. The small-signal response at code 1023 rises from about 70 to 90 uA/V at 1 MHz, where the
loop still takes some of it, to 390 to 520 uA/V at 20 MHz.

Attempts
~~~~~~~~

Each line is a scratch copy of ikatrim_mirror run with ``signoff sim signoff/ikatrim.toml
BENCH --corner CORNER --samples 0 -j 1`` (BENCH supply_rejection, servo_ac or settle),
nominal sample, at tt unless a corner is named. f1 and vA to vK ran on the sources of commit
c5aa54a, the others on those of d9390ca or later. vL was committed (d9390ca) and replaced by
Y5 in a13824f, which f996cd9 took out again; the other variants were not committed.

.. list-table::
   :header-rows: 1
   :widths: 8 42 50

   * - variant
     - what changed
     - outcome
   * - f1
     - copy gate filter alone, two sections of 4.5 kohm from gate line A with caps to VDD
     - ripple cut tenfold, but the mean moved by -5.5 LSB: the filtered copy no longer
       rectifies as the master does, and the loop's correction of the master's mean lands
       on the pin (review row U10)
   * - vA, vB
     - filter, 20 pF from NA and from NB to VDD, 10 pF from gate line A to VDD, 5 pF from VCP
       to VDD, 2.0 kohm (vA 0.7 kohm) in series with the Miller capacitor
     - vB: shift 0.61, 0.52 and 0.16 LSB at tt, ss_cold and ff_hot, 20 MHz ripple 26 to 44
       LSB, 1 MHz ripple up to 105 to 128 LSB; phase margin 56.1 degrees at tt (vA 52.0)
       against 60
   * - vC to vK
     - caps on NB, gate line A and NA taken out or halved, Miller capacitor 30 pF, series
       resistors up to 3.7 kohm
     - without NB's cap 56.1 degrees (vC); without gate line A's cap or with 10 pF on the
       nodes 60.7 and 61.4 degrees at tt (vD, vE, shift not taken); margin above 60 degrees
       at every corner only where the shift rose to -2.3 to -2.9 LSB (vG, vH, no cap on gate
       line A); 58.6 and 59.4 degrees left at ff_hot with a 30 pF Miller capacitor (vI, vK);
       47.2 degrees at ss_cold with 3.7 kohm (vJ)
   * - vL
     - vB without NB's cap, Miller capacitor A at 35 pF
     - margin 67.8, 61.8 and 64.5 degrees; shift 0.63, 0.53 and 0.11 LSB; ripple 26 to 45
       LSB at 20 MHz. But 256 to 768 settled in 2.46 us at tt against 2 us, and 768 to 0 not
       within its 3.5 us window
   * - W1 to W3
     - as vL with the Miller capacitor at 23 or 30 pF and the filter at four times the
       resistance and a quarter of the capacitance, to load gate line A less
     - worst small step 1.85 to 2.24 us, large steps above 2.2 us; shift 0.68 to 1.44 LSB
   * - X1 to X4
     - that filter alone, and with 10 pF on NA or on gate line A
     - worst small step 1.74 to 1.82 us with the filter alone: the copy's own 5.5 pF of gate
       sits behind the filter's resistance, so the copy lags; shift -4.5 to -16.7 LSB
   * - Y1 to Y4
     - no filter; 5 pF from VCP to VDD, with 0, 10 or 20 pF from NA to VDD
     - VCP's cap changed nothing measurable (ripple 377 / 464 LSB, shift 0.07 LSB). 20 pF on
       NA cut the ripple to 161 / 217 LSB, but 768 to 0 no longer settled within its window:
       after a large fall only the bleed discharges NA
   * - Y5, Y6
     - no filter, VCP's cap, 10 pF from gate line A to VDD (Y6 with 2.0 kohm)
     - ripple 223 / 293 LSB, shift 0.05, 0.18 and 0.47 LSB, margin 66.6, 68.5 and 63.8
       degrees, settling 1.30 / 1.66 us at tt; but 1023 to 0 took 2.14 us at ff_hot
   * - G1, G2
     - as Y5 with 3.2 or 6.4 pF on gate line A
     - 1023 to 0 at ff_hot 1.54 and 1.95 us (worst large step 1.60 and 1.95 us); G1 ripple
       316 / 400 LSB at tt, shift 0.21 to 0.31 LSB over two samples at ff_hot
   * - G1 without VCP's cap
     - 3.2 pF on gate line A alone (not committed; the first release's mirror with that one
       device added, in the sources of 5216cf4)
     - ripple 315 / 399 LSB at tt, 346 / 437 at ss_cold, 252 / 324 at ff_hot; settling and
       margin as before; but the wake-up excursion rose from 138 to 326 LSB at tt and from
       452 to 532 LSB at ss_cold (startup; we did not look further into why)

Every variant that cut the ripple by more than a third slowed the settling past a row.
The capacitance that holds the master's gate to VDD is charged by the servo's 6.4 uA on
every step, a cap on NA is discharged by the bleed alone after a large fall, and a Miller
capacitor large enough to give the margin back lowers the crossover. We stopped there. A
servo output stage that gives the gate line more current on large moves is where we would
look next; it was not tried.

What is built
~~~~~~~~~~~~~

The mirror stays as in the first release. A sixth off the 20 MHz ripple was not worth a
wake-up excursion more than twice as large, and nothing cheaper moved the ripple. What the
second release adds is the bench and the row: the mean holds within 0.5 LSB on this bench,
and the ripple is given in the datasheet as it is.

The figures are those of the table at the top of this section (run F).

The tenfold cut of the 20 MHz ripple is not reached. No filter resistor was added, so the
pin's noise is as the first release's and the noise estimate was not taken again.

Failures met
~~~~~~~~~~~~

**Tenfold cut, settling lost.** vL (commit d9390ca) met the mean and cut the ripple tenfold
with margin above 60 degrees, and was committed before its settle run came back: 2.46 us on
256 to 768 at tt, against the specification's 2 us. The phase margin had been bought with a
larger Miller capacitor and the filter and node caps load the gate line, so the loop was
both slower and slew-limited. Taken out in a13824f. Every later variant ran settle, servo_ac
and supply_rejection together before it was judged.

**A shift read as fixed that was never there.** With no filter and 5 pF from VCP to VDD
(Y1) the shift fell to 0.07 LSB at tt, and we first took VCP's cap for the fix of the first
release's 3.0 LSB; commit a13824f says so. The first release's own mirror then gave the same
figures on the same bench. The cap came out again (f996cd9), and the shift turned out to be
the time step's (above). Since then each variant is judged against the first release run on
the same bench at the same corner.

**Shared VREF read at one step.** shared_vref first ran its ripple at a 1 ns step and read
the mean from that one run, so its 1.56 LSB at tt was mostly the step's error. It now runs
two steps and extrapolates with ripple.tcl, as supply_rejection does.

**Shared VREF extrapolated from too coarse a step.** The first two-step version of
shared_vref ran at 0.5 and 0.25 ns and printed a shift of 2.17 LSB at ss_cold with the
sleeping copy, against -0.25 LSB without it. A third run at 0.125 ns (scratch copies of both
decks) showed why: with the sleeping copy the single-step readings were 2.57, 2.37 and 1.16
LSB at 0.5, 0.25 and 0.125 ns, so the error was not yet first order at 0.5 ns, and the pair
0.25 and 0.125 ns gives -0.06 LSB; without it, 5.41, 2.58 and 1.17 LSB give -0.25 and -0.24
LSB from either pair. The bench now runs at 0.25 and 0.125 ns. Its two copies make it about
25 minutes a corner with three side by side, and since it gates nothing it left CI for
``make shared-vref``.

Area
----

One copy of ikatrim had about 0.10 mm2 of devices, and dozens of copies share a die. The
100-seed records of the model left little INL margin (0.998 LSB at worst), so before cutting
anything we measured which devices the matching rests on, and then moved area to them.

Mismatch contributions
~~~~~~~~~~~~~~~~~~~~~~

``make contributions`` runs scripts/contributions.tcl at tt for 16 seeds on the schematics.
For each seed it runs the model's block benches (scripts/model.tcl ``--no-sweep``) and the
offset bench once with no device drawn, once with every device drawn, and once for each
device group alone. A group is drawn alone by giving every other kit transistor and resistor
``mult = 1e20``. The kit's models use mult only in their mismatch terms,
AGAUSS(0,1,1)/sqrt(w*l*mult), and draw the same random numbers whatever mult is, so the
group keeps exactly the draw it has in the full run and every other device draws nothing.
The groups' moves then add: the root sum of their squares comes within 17 % of the full
draw in every column of both tables below. scripts/contributions_table.tcl makes the table.
For each figure it gives the sigma over the seeds of the move from the undrawn run, and that
sigma's share of the groups' sum of squares. The endpoint INL is a largest magnitude and does not add, so for
it the table gives the mean with the group alone drawn.

Before the diet (the circuits of commit 2017b27):

.. table made by scripts/contributions_table.tcl from 16 seeds at tt, commit 2017b27

.. list-table::
   :header-rows: 1

   * - group
     - devices, um2
     - DNL 511 to 512, LSB sigma (share)
     - DNL 31 to 32, LSB sigma (share)
     - DNL 63 to 64, LSB sigma (share)
     - INL at 512, LSB sigma (share)
     - endpoint INL, LSB mean
     - NA - NB at 31, mV sigma (share)
     - zero code, uA sigma (share)
   * - unit resistors
     - 12426
     - 0.0795 (73 %)
     - 0.0004 (0 %)
     - 0.0282 (24 %)
     - 0.0809 (11 %)
     - 0.250
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - unit nfets and cascodes
     - 5280
     - 0.0434 (22 %)
     - 0.0004 (0 %)
     - 0.0451 (63 %)
     - 0.0710 (9 %)
     - 0.242
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - ladder
     - 5430
     - 0.0011 (0 %)
     - 0.0321 (73 %)
     - 0.0011 (0 %)
     - 0.0006 (0 %)
     - 0.213
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - switches
     - 67
     - 0.0047 (0 %)
     - 0.0047 (2 %)
     - 0.0047 (1 %)
     - 0.0023 (0 %)
     - 0.202
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - servo input pairs
     - 4000
     - 0.0145 (2 %)
     - 0.0137 (13 %)
     - 0.0145 (7 %)
     - 0.0073 (0 %)
     - 0.211
     - 0.2413 (54 %)
     - 0.0000 (0 %)
   * - fold sources and resistors
     - 14274
     - 0.0075 (1 %)
     - 0.0071 (4 %)
     - 0.0075 (2 %)
     - 0.0038 (0 %)
     - 0.205
     - 0.1249 (14 %)
     - 0.0000 (0 %)
   * - servo load, cascodes, tails
     - 1567
     - 0.0112 (1 %)
     - 0.0105 (8 %)
     - 0.0112 (4 %)
     - 0.0056 (0 %)
     - 0.207
     - 0.1854 (32 %)
     - 0.0000 (0 %)
   * - masters and copy
     - 2370
     - 0.0001 (0 %)
     - 0.0010 (0 %)
     - 0.0009 (0 %)
     - 0.2145 (80 %)
     - 0.246
     - 0.0002 (0 %)
     - 0.1432 (98 %)
   * - mirror cascodes, zero resistors
     - 2186
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0024 (0 %)
     - 0.201
     - 0.0000 (0 %)
     - 0.0012 (0 %)
   * - keep-alive sinks
     - 13280
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0006 (0 %)
     - 0.201
     - 0.0000 (0 %)
     - 0.0156 (1 %)
   * - bleeds
     - 202
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0001 (0 %)
     - 0.201
     - 0.0000 (0 %)
     - 0.0112 (1 %)
   * - bias
     - 13972
     - 0.0013 (0 %)
     - 0.0002 (0 %)
     - 0.0014 (0 %)
     - 0.0016 (0 %)
     - 0.201
     - 0.0037 (0 %)
     - 0.0026 (0 %)
   * - clamps, power-down switches
     - 561
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.201
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - groups, root sum of squares
     - 75615, and 25536 of MIM
     - 0.0928
     - 0.0375
     - 0.0570
     - 0.2402
     - 0.201 (none drawn)
     - 0.3290
     - 0.1445
   * - every device drawn
     - 
     - 0.0808
     - 0.0452
     - 0.0565
     - 0.2213
     - 0.313
     - 0.3427
     - 0.1463

What it told us:

- INL. Masters and copy hold 80 % of the INL at mid-scale. A threshold difference between
  the copy and master A is a ratio error of gm/I times that difference, and gm/I falls as
  the master's current rises from the keep-alive's 26 uA to 128 uA, so the ratio error bends
  the transfer. The unit cells take most of the rest.
- The undrawn circuit already has 0.20 LSB of INL, a bow. Master A's cascode (W 100 L 0.5)
  and the copy's (W 640 L 3.25) have the same W/L but not the same threshold, and master A's
  drain sat 60 mV below the copy's at code 512, by an amount that moves with the code.
- DNL. The unit resistors and nfets hold the 511 to 512 carry; the ladder holds the 31 to
  32 carry, at 0.032 LSB.
- NA - NB. The servo pairs hold 54 % of the offset with 4,000 um2, the load 32 % with
  1,567 um2, and the fold sources only 14 % with 14,274 um2.
- Zero code. Masters and copy hold 98 %; the keep-alive sinks hold 1 % with 13,280 um2.
- The bias moves nothing measurable with its 13,972 um2.

Device diet
~~~~~~~~~~~

What changed, with the table's reason:

- Keep-alive sinks: one source (W 51.2 L 4) and one resistor (2.85 x 68) under the cascode
  instead of four half cells, 440 um2 each instead of 4,430. They need to match only each
  other.
- Ladder: res_high_po at 0.69 um width instead of 1.41 (L 98.6), 68 um2 a resistor. The
  architecture's budget for a ladder carry is 0.075 LSB sigma, from resistors of about
  100 um2 and at least 0.7 um wide; 0.69 um is the kit's generator width next to it, and
  the 31 to 32 carry reads 0.063 LSB with every device drawn (table below), which forty
  seeds know to about 11 %.
- Unit cells: unchanged. Each unit resistor is now written as the three segments in series
  that the compact core draws (section Layout: compact core), and the bias replica likewise,
  so that simulation carries the segments' contact heads on both sides.
- Masters and copy: W 1000 L 1.58 instead of W 500, twice the area at twice the W/L, so
  closer to weak inversion, where gm/I moves less with the current.
- Master A's cascode: W 200 L 1 instead of W 100 L 0.5. At code 512 its drain now sits 10,
  3 and 14 mV below the copy's at tt, ss_cold and ff_hot (1.371 against 1.381 V at tt),
  against 59, 37 and 80 mV before, and the top bench's transfer error at tt fell from 0.27 %
  to 0.05 %. Master B's cascode stays at L 0.5.
- Servo: input pair W 220 L 5.5 (1,210 um2) instead of W 200 L 5, fold sources W 85 L 14.1
  (1,200 um2, W/L 6 as before) instead of W 120 L 20.
- Bias: every resistor that only sets a current or a ratio is 0.69 or 1.41 um wide (the
  VCP divider stays at 1.41 for its ratio), the half cells that feed PB and the VCP diode are
  W 16 L 5, and the fold-source replica is a half replica at 3.2 uA. The replica of the unit
  that sets VBN is unchanged but for its resistors, now in three segments as the units'. Every
  bias line (VBN, VCN, VCP, VBA, VBS, VBC and PB) sits within 12 mV of its old value at all
  three corners, and PB's current is 0.9 % below the replica half cell's at tt and ff_hot and
  2.2 % below at ss_cold (scratch operating points at code 512).

After the diet (the circuits of commit 3077f78, 40 seeds: ``signoff sim
signoff/records/ikatrim_records.toml contributions --corner tt --schematic --samples 40``, as
``make contributions`` runs it with 16):

.. table made by scripts/contributions_table.tcl from 40 seeds at tt, commit 3077f78

.. list-table::
   :header-rows: 1

   * - group
     - devices, um2
     - DNL 511 to 512, LSB sigma (share)
     - DNL 31 to 32, LSB sigma (share)
     - DNL 63 to 64, LSB sigma (share)
     - INL at 512, LSB sigma (share)
     - endpoint INL, LSB mean
     - NA - NB at 31, mV sigma (share)
     - zero code, uA sigma (share)
   * - unit resistors
     - 12427
     - 0.0749 (43 %)
     - 0.0006 (0 %)
     - 0.0606 (57 %)
     - 0.0629 (17 %)
     - 0.163
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - unit nfets and cascodes
     - 5280
     - 0.0837 (54 %)
     - 0.0006 (0 %)
     - 0.0501 (39 %)
     - 0.0857 (32 %)
     - 0.165
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - ladder
     - 1293
     - 0.0020 (0 %)
     - 0.0649 (94 %)
     - 0.0020 (0 %)
     - 0.0010 (0 %)
     - 0.121
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - switches
     - 67
     - 0.0066 (0 %)
     - 0.0058 (1 %)
     - 0.0066 (1 %)
     - 0.0033 (0 %)
     - 0.091
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - servo input pairs
     - 4840
     - 0.0101 (1 %)
     - 0.0095 (2 %)
     - 0.0101 (2 %)
     - 0.0050 (0 %)
     - 0.100
     - 0.1674 (42 %)
     - 0.0000 (0 %)
   * - fold sources and resistors
     - 9468
     - 0.0055 (0 %)
     - 0.0052 (1 %)
     - 0.0055 (0 %)
     - 0.0028 (0 %)
     - 0.092
     - 0.0917 (12 %)
     - 0.0000 (0 %)
   * - servo load, cascodes, tails
     - 1567
     - 0.0106 (1 %)
     - 0.0100 (2 %)
     - 0.0106 (2 %)
     - 0.0053 (0 %)
     - 0.097
     - 0.1758 (46 %)
     - 0.0000 (0 %)
   * - masters and copy
     - 4740
     - 0.0000 (0 %)
     - 0.0004 (0 %)
     - 0.0004 (0 %)
     - 0.1084 (51 %)
     - 0.116
     - 0.0002 (0 %)
     - 0.1014 (75 %)
   * - mirror cascodes, zero resistors
     - 2336
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0009 (0 %)
     - 0.089
     - 0.0000 (0 %)
     - 0.0004 (0 %)
   * - keep-alive sinks
     - 1316
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0021 (0 %)
     - 0.089
     - 0.0000 (0 %)
     - 0.0561 (23 %)
   * - bleeds
     - 202
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.089
     - 0.0000 (0 %)
     - 0.0146 (2 %)
   * - bias
     - 4354
     - 0.0014 (0 %)
     - 0.0002 (0 %)
     - 0.0014 (0 %)
     - 0.0008 (0 %)
     - 0.089
     - 0.0034 (0 %)
     - 0.0027 (0 %)
   * - clamps, power-down switches
     - 561
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.0000 (0 %)
     - 0.089
     - 0.0000 (0 %)
     - 0.0000 (0 %)
   * - groups, root sum of squares
     - 48451, and 25536 of MIM
     - 0.1137
     - 0.0668
     - 0.0805
     - 0.1521
     - 0.089 (none drawn)
     - 0.2595
     - 0.1169
   * - every device drawn
     - 
     - 0.1152
     - 0.0629
     - 0.0839
     - 0.1691
     - 0.267
     - 0.2660
     - 0.1178

The netlists now hold other devices in another number, so the same seed draws other numbers,
and a sigma from 16 seeds is uncertain by about 18 % (11 % from 40). One group that did not
change moved by more than that: the unit nfets read 0.043 LSB on the 511 to 512 carry before
and 0.084 LSB after. By the kit's mismatch figures a half cell's nfet should move its current
by about 0.069 % sigma and its resistor by about 0.055 %, which the 40-seed run follows
(0.084 against 0.075 LSB) and the 16-seed run before the diet does not; we did not find out
why, and the 100-seed records below show no wider DNL spread than the first release's. So
we read each cut's cost from the groups that changed, next to what Pelgrom's law predicts:

.. list-table::
   :header-rows: 1

   * - cut or move
     - figure it moves
     - before
     - after
   * - keep-alive sinks, 13,280 to 1,316 um2
     - zero code, their sigma
     - 0.016 uA
     - 0.056 uA (23 % of the zero-code variance; 3.5 times the sigma, where the area predicts 3.2)
   * - ladder, 5,430 to 1,293 um2
     - 31 to 32 carry, its sigma
     - 0.032 LSB
     - 0.065 LSB (twice, as the area predicts)
   * - masters and copy, 2,370 to 4,740 um2, W/L 316 to 632
     - INL at 512, their sigma / zero code, their sigma
     - 0.215 LSB / 0.143 uA
     - 0.108 LSB / 0.101 uA
   * - master A's cascode, L 0.5 to L 1
     - endpoint INL, nothing drawn
     - 0.201 LSB
     - 0.089 LSB
   * - servo pairs up and fold sources down, 19,841 to 15,875 um2
     - NA - NB, root sum of the groups / every device drawn
     - 0.329 / 0.343 mV
     - 0.260 / 0.266 mV
   * - bias, 13,972 to 4,354 um2
     - NA - NB / zero code, its sigma
     - 0.004 mV / 0.003 uA
     - 0.003 mV / 0.003 uA

Device area by block, from the same two runs (w times l of every kit device, through the
converter's hierarchy; the servo and the clamp count twice):

.. list-table::
   :header-rows: 1

   * - block
     - before, um2
     - after, um2
     - target, um2
   * - ikatrim_core
     - 36,685
     - 20,585
     - 25,000
   * - ikatrim_servo, both
     - 19,841
     - 15,875
     - 16,000
   * - ikatrim_mirror
     - 30,092, of which 25,536 MIM
     - 32,612, of which 25,536 MIM
     - 30,000
   * - ikatrim_bias
     - 13,972
     - 4,354
     - 5,000
   * - the four
     - 100,590
     - 73,426
     - 76,000
   * - ikatrim_clamp, both, and ikatrim_power
     - 561
     - 561
     -

The mirror is the one block above its target: its devices went from 4,556 to 7,076 um2,
because the table puts most of the INL and the zero-code spread on the masters and copy. The
four blocks together are 2,600 um2 under the target, which the ladder and the keep-alives
paid for.

The loop pays for the larger masters and master A's longer cascode. Scratch servo_ac and
startup runs, nominal sample, in steps from commit e4068b4:

.. list-table::
   :header-rows: 1

   * - step
     - pm_min_deg at ff_hot / tt / ss_cold
     - start-up at ss_cold, us
   * - before the diet
     - 67.2 / 69.8 / --
     - 13.9
   * - masters and copy W 707 L 2.235 (twice the area, same W/L)
     - 64.9 / 66.3 / --
     - --
   * - masters and copy W 1000 L 1.58
     - 65.7 / 65.8 / --
     - 14.5
   * - and master A's cascode W 200 L 1 (both cascodes in that run)
     - 65.6 / 64.0 / 63.9
     - 14.4
   * - both cascodes W 300 L 1.5
     - 63.4 / 62.2 / 62.4
     - --
   * - both cascodes at the copy's W 640 L 3.25
     - 46.6 / 50.2 / 52.3
     - --
   * - master A's cascode only, with the servo and bias cuts
     - 65.3 / 63.4 / 63.6
     - 17.0, then 13.7 with the half replica (below)
   * - as committed, with the narrow bias resistors and ladder (run F of the datasheet)
     - 65.5 / 63.5 / 63.7
     - 11.8

The wake-up excursion after EN rises (design review U2), a figure and not a row, grew too:
324, 569 and 742 LSB at tt, ss_cold and ff_hot (run F of the datasheet) against 138, 452 and
318 LSB before. At ss_cold it went from 452 to 514 LSB with the larger masters alone (twice
the gate capacitance on each gate line); the rest was not traced step by step.

Over 100 seeds at each corner (``make records`` at commit b15ca55, doc/linearity_records.rst)
the model's worst INL is now 0.508, 0.545 and 0.497 LSB at tt, ss_cold and ff_hot, against
0.919, 0.998 and 0.842 LSB for the first release, and its worst DNL 0.318 LSB against 0.353.
The zero-code sigma over the same seeds (``make zero-code``) fell from 0.148, 0.173 and
0.125 uA to 0.101, 0.117 and 0.088 uA.

The node view at code 0 is the one that falls, as in the first release (Master cascode drain
pole in the local loop). W 200 L 1 was the longest cascode we tried that kept 3 degrees over
the specification's 60 at nominal; the worst over the row's samples is in the README.

Failures met
~~~~~~~~~~~~

**Quarter fold-source replica slowed the wake-up.** The first bias diet fed VBS from a
quarter replica at 1.6 uA. VBS drives about 40 pF of fold-source gate oxide, and after EN
rose the startup bench at ss_cold took 17.0 us to settle, against 14.4 us before. A half
replica at 3.2 uA gives 13.7 us.

**Segmented unit resistors against a single schematic device.** The compact core draws each
unit resistor as three segments, and LVS adds their lengths, so it passed against the
schematic's one device. But each segment carries its own contact heads, so the extracted
unit resistors were about 0.9 % higher than the bias replica's, and the whole DAC read
-0.98 % of gain error at tt. The schematic's unit resistor and the replica are now three
segments too, and the top bench's transfer error at tt reads 0.05 %.

**The cascode difference read as a gain error.** Two loop views said that the threshold
difference between master A's cascode and the copy's was a gain error only. The undrawn
circuit's 0.20 LSB of INL shows that it bends the transfer too; that section now says so.
