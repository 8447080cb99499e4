===============
MIRGA datasheet
===============

1 Description
=============

MIRGA is a wideband variable-gain low-noise front end for a cognitive-radio
receiver on SKY130. It takes 0.3 to 2 GHz from a 50 ohm antenna port and
drives the 100 ohm input of the next stage. The voltage gain from the input
pin rf_in to the 100 ohm load is 12 dB in the high range and 3 dB in the low
range. A 4-bit code trims each range once, at 27 C and 1.8 V.

The LNA is a cascode common-source stage of nfet_01v8 devices, M1a and M1b
(840 um in all) under the cascodes M2a and M2b, with a 107 ohm res_high_po
load RL. A PMOS bleed from vdd to the drain carries about half of M1's
11.4 mA, so that RL can be larger at the same drop. Resistive shunt
feedback from drain to gate, the gate coil Lg and the source coil Ls give a
broadband input match without a matching resistor, after the input-match
analysis of *Design of 0.13-um CMOS Low Noise Amplifier with Enhanced Input
Matching Performance and Flat Gain for Cognitive Radio Application*
(section 3.3.2). The gate is driven through Cin (30.6 pF) and biased from
vgate through Rgb (2 kohm).

The trim acts on two binary res_high_po arrays on the same four bits, 1,
2, 4 and 8 unit pairs. The feedback array sits between the MIM DC blocks
Cfd and Cfg (19.8 pF each), with a base of four strips. The shunt array
joins the AC-coupled drain to a node bypassed by 36 pF and held at vcm
(about 0.5 V). Each code step adds conductance to both, so the gain falls
while the input stays matched. Each trim line enters the core through a
res_high_po strip and is bypassed by 5.4 pF, so that a host that drives
the pins through its own resistance leaves the switch gates still at RF.

The range switch is the pin low_gain, filtered the same way. In the low
range it puts Rlow in parallel with the feedback array and a range shunt
on the drain, turns M1b off by pulling the gate of its cascode M2b to vss,
turns the bleed off through its gate, and halves the width of the bias
replica.

A source follower Mf (600 um at about 6 mA, its body tied to its source in
a deep n-well) with a 0.5 um long sink Ms drives the load through Cout
(30.6 pF). The follower gate is coupled from the drain through Cc (3.6 pF)
and biased from vfollow through a 10 kohm strip.

The bias block mirga_bias is a cascode current mirror fed from the reference
current at iref. A replica of M1 and M2 with the switched ratio sets vgate
and vcas, a replica of Mf sets vfollow, the iref diode itself gives vsink,
a diode of the bleed's finger gives vbleed, and a supply divider with a
flipped follower gives vcm. Every branch is forced from iref, so the block
has no zero-current state and needs no start-up circuit.

Lg (2.8 nH) and Ls (0.45 nH) are lumped coils, each an inductor in series
with a fixed resistance (2.2 and 0.35 ohm), so their Q is 8 at 1 GHz, 2.4
at 0.3 GHz and 16 at 2 GHz. The rows of section 4 are measured with that
loss. With coils whose Q at 1 GHz is 8 but whose loss falls more slowly
toward 0.3 GHz (a Q rising as the square root of frequency, or a Q of 8
across the band) the high-range flatness fails, and with a Q of 8 up to
2 GHz the noise figure fails as well. The coils are placed outside the
drawn core, because Magic extracts no inductance.
The drawn core mirga_core contains the LNA, both trim arrays and the
buffer, and the bias block stays a schematic with estimated wire loads.

The block diagram below shows the signal path, with the drawn core in the
box.

::

                    +----------------------------------- mirga_core ------------------------------------+
      rf_in -- Lg --+-- in -- Cin --+-- gate -- M1a/M1b -- M2a/M2b --+-- drain -- Cc -- Mf --+-- Cout --+-- rf_out
                    |               |              |                 |                       |          |     |
                    |               |             src               Cfd  RL, bleed to vdd   Ms          |  100 ohm
                    |               |                                |                       |          |
                    |               +-- Cfg -- feedback array || Rlow+-- shunt array        vss         |
                    |               |         (held at vcm)               (bypassed, vcm)               |
                    |              Rgb                                                                  |
                    +---------------|--------------|----------------------------------------------------+
                                  vgate           src -- Ls -- vss

      iref -- mirga_bias -- vgate, vcas, vcm, vfollow, vsink, vbleed

2 Pins
======

The table below lists the pins of the top cell mirga in subcircuit order.
The levels at tt are from an operating point of the sparam deck at tt,
1.8 V, 27 C and code 8, on the extracted core with the bias schematic
(run 7 of section 4).

============  =========  =========================================  ==============================================
Pin           Direction  Level                                      Function
============  =========  =========================================  ==============================================
rf_in         input      0 V DC, through Lg to Cin                  RF input from the 50 ohm source
rf_out        output     0 V DC, AC coupled through Cout            RF output into the 100 ohm load
low_gain      input      0 V or vdd, static                         vdd selects the low range
trim0..trim3  input      0 V or vdd, static                         trim code of the selected range, trim3 the MSB
iref          input      100 uA at 27 C into the pin, 0.98 V at tt  reference current, proportional to temperature
vdd           supply     1.71 to 1.89 V                             supply, 18.2 mA at tt in the high range
vss           ground     0 V                                        ground and return of Ls
============  =========  =========================================  ==============================================

The core mirga_core has the 16 pins below. Each one is labelled on metal at
the edge named in the table. Where two DC levels are given, they are for
the high and the low range at tt.

========  =========  ===============  =====  ============================================
Pin       Direction  Level at tt      Edge   Function
========  =========  ===============  =====  ============================================
in        input      0 V              west   LNA input after Lg, DC blocked by Cin
src       inout      4.0 and 2.4 mV   west   sources of M1a and M1b, to Ls
rf_out    output     0 V              north  follower output through Cout
low_gain  input      0 V or vdd       north  range switch, filtered inside the core
trim0     input      0 V or vdd       south  one unit pair of the trim arrays
trim1     input      0 V or vdd       south  two unit pairs
trim2     input      0 V or vdd       south  four unit pairs
trim3     input      0 V or vdd       south  eight unit pairs
vgate     input      0.82 and 0.88 V  north  M1 gate bias through Rgb
vcas      input      1.15 and 1.21 V  north  gate of M2a, passed to M2b in the high range
vbleed    input      0.40 and 0.45 V  north  bleed gate bias through its filter
vcm       input      0.51 V           south  hold level of the trim arrays
vfollow   input      1.23 V           east   follower gate bias through the 10 kohm strip
vsink     input      0.98 V           east   gate of the sink Ms
vdd       supply     1.8 V            north  supply strap
vss       ground     0 V              south  ground strap
========  =========  ===============  =====  ============================================

3 Operating conditions
======================

The design is specified and simulated under the conditions below.

=========================  ====================================================================================
Condition                  Value
=========================  ====================================================================================
Supply vdd                 1.71 to 1.89 V, 1.8 V typical
Temperature                -40 to 85 C, 27 C typical
Band                       0.3 to 2 GHz
Source at rf_in            50 ohm
Load at rf_out             100 ohm
Reference current at iref  100 uA at 27 C, scaled by T / 300.15 K, flowing into the pin
Control pins               static, driven to 0 V or vdd
Trim                       once per part at 27 C and 1.8 V, then held
Coils Lg and Ls            2.8 and 0.45 nH, each in series with a fixed 2.2 and 0.35 ohm (Q of 8 at 1 GHz)
Source return              Ls (0.45 nH) as the whole return, bond wire included
Pad at rf_in               none
=========================  ====================================================================================

The reference current comes from a constant-gm generator on the host chip.
The benches make it with a behavioural current source of the simulator
temperature, outside the IP. The control pins drive transistor gates
through the core's line filters, so only the two rail levels below were
simulated. A host that drives them through 2 kohm keeps the match and the
gain (section 4.6).

========  =================  ====================================
Pin       0 V                vdd
========  =================  ====================================
low_gain  high range, 12 dB  low range, 3 dB
trim0     bit 0 off          one unit pair on, lower gain
trim1     bit 1 off          two unit pairs on
trim2     bit 2 off          four unit pairs on
trim3     bit 3 off          eight unit pairs on
========  =================  ====================================

The corners below are those of the specification's locked limits. Each row
runs at all three corners, at 1.71 and 1.89 V and at -40 and 85 C in place
of the corner's point, unless the row names another point. The gain rows
after trim add 27 C, the trim cover rows run at 27 C and 1.8 V only, and
power_high, function_typical and resistor_noise run at tt alone. The
mismatch rows take 8 fixed-seed samples at tt.

======  =======  ======  =====  =========  ==========
Corner  Process  Supply  Temp   Resistors  Capacitors
======  =======  ======  =====  =========  ==========
tt      tt       1.8 V   27 C   typical    typical
ss      ss       1.71 V  -40 C  high       high
ff      ff       1.89 V  85 C   low        low
======  =======  ======  =====  =========  ==========

The crossing run outside CI adds ss with low R and C and ff with high R and
C, both at 27 C and 1.8 V (section 11).

4 Electrical characteristics
============================

Gain is the voltage gain from the input pin to the 100 ohm load, taken from
the S-parameters as Av = S21 sqrt(Z02 / Z01) / (1 + S11) with Z01 = 50 ohm
and Z02 = 100 ohm. Apart from resistor_noise, the figures in this section
come from the core extracted by Magic (capacitance only), with the bias
block as a schematic with estimated wire loads and the coils as lumped
models. The netlist of each run names the core "extracted by Magic". The
rows iip3_low and model_agreement come from the model of section 7, which
is fitted at each point from runs of the same extracted core, and every
other row comes from the transistors. The signoff tables label these rows
"on the schematic" because the bias block is one.

Worst and best are the two ends of the spread over the points that the
row names, with worst the end nearer a limit. Both come from the last whole
`signoff run signoff/mirga.toml`, as section 2 of the MIRGA README records
it. Typical is at tt, 1.8 V and 27 C without mismatch, from the runs below,
which were made for this datasheet.

===  ==============================================================================================================================
Run  Command
===  ==============================================================================================================================
1    signoff sim signoff/mirga.toml sparam --corner tt --at vdd=1.8 --at temp=27 --samples 0 --out build/datasheet/sparam
2    signoff sim signoff/mirga.toml noise --corner tt --at vdd=1.8 --at temp=27 --samples 0 --out build/datasheet/noise
3    signoff sim signoff/mirga.toml stability --corner tt --at vdd=1.8 --at temp=27 --samples 0 --out build/datasheet/stability
4    signoff sim signoff/mirga.toml tran --corner tt --at vdd=1.8 --at temp=27 --samples 0 --out build/datasheet/tran
5    signoff sim signoff/mirga.toml noise --corner ff --at vdd=1.71 --at temp=85 --samples 0 --out build/datasheet/noise_ff
6    signoff sim signoff/mirga.toml stability --corner ss --at vdd=1.89 --at temp=85 --samples 0 --out build/datasheet/stability_ss
7    the deck of run 1 with op in place of its sweeps, both ranges, through signoff sim at tt, 1.8 V and 27 C
8    signoff sim signoff/mirga.toml trim --corner tt --at vdd=1.8 --at temp=27 --samples 0 --out build/datasheet/trim
9    make nominal-gains, which is signoff sim signoff/mirga.toml model --corner tt --at vdd=1.8 --at temp=27 --samples 0
===  ==============================================================================================================================

4.1 Gain after trim
-------------------

The rows below hold the gains after trim at 1 GHz. Each range is trimmed at
27 C and 1.8 V and then held with its code at the point (section 5).

==========================  ==========  ======  ===========================  =======  ======  ====  =======
Row                         Limit       Worst   Worst at                     Typical  Best    Unit  Status
==========================  ==========  ======  ===========================  =======  ======  ====  =======
gain_high_trimmed           11 to 13    11.28   ss, -40 C, 1.71 V            11.98    12.37   dB    met
gain_high_trimmed_mismatch  11 to 13    11.46   tt, -40 C, 1.71 V, sample 6  11.98    12.48   dB    met
step_trimmed                8.5 to 9.5  9.30    ff, 85 C, 1.89 V             8.98     8.93    dB    met
step_trimmed_mismatch       8.5 to 9.5  8.85    tt, -40 C, 1.71 V, sample 7  8.98     9.01    dB    met
trim_cover_high             >= 0        0.40    ff, 27 C, 1.8 V              1.84     1.84    dB    met
trim_cover_low              >= 0        0.18    ff, 27 C, 1.8 V              1.71     1.71    dB    met
s11_trimmed (project)       <= -8       -10.38  ss, 85 C, 1.71 V             -11.24   -11.33  dB    met
flatness_trimmed (project)  <= 1.5      1.24    ss, 85 C, 1.89 V             1.11     0.92    dB    met
nf_trimmed (project)        <= 5        4.24    ff, 85 C, 1.71 V             3.58     2.93    dB    met
==========================  ==========  ======  ===========================  =======  ======  ====  =======

The typical cells come from run 8, which picked code 6 in the high range
and code 7 in the low range. The typical cells of the mismatch rows are
those of the same run without mismatch. The rows s11_trimmed,
flatness_trimmed and nf_trimmed hold S11 in both ranges, and the high
range's flatness and noise figure from .noise, from 0.3 to 2 GHz at the
picked codes.

4.2 Small signal before trim
----------------------------

The rows below are taken at code 8 from the sparam bench, over 0.3 to 2 GHz.
The row gain_high_pretrim has no limit, and its worst and best cells hold
the least and greatest gain. The stretch rows gate nothing.

=================  ======  =====  =================  =======  ======  ====  ===============
Row                Limit   Worst  Worst at           Typical  Best    Unit  Status
=================  ======  =====  =================  =======  ======  ====  ===============
gain_high_pretrim  none    9.18   ff, 85 C, 1.71 V   11.40    12.89   dB    reported
flatness_high      <= 1.5  1.41   ss, 85 C, 1.89 V   0.94     0.54    dB    met
s11_high           <= -8   -9.92  ss, 85 C, 1.71 V   -11.79   -11.86  dB    met
s11_low            <= -8   -9.97  ff, 85 C, 1.71 V   -11.88   -13.11  dB    met
s11_high_stretch   <= -10  -9.92  ss, 85 C, 1.71 V   -11.79   -11.86  dB    missed, stretch
s11_low_stretch    <= -10  -9.97  ff, 85 C, 1.71 V   -11.88   -13.11  dB    missed, stretch
=================  ======  =====  =================  =======  ======  ====  ===============

The typical gain at 1 GHz is 11.40 dB in the high range and 2.76 dB in the
low range (run 1).

.. figure:: plots/gain_frequency.png

   Voltage gain of both ranges at code 8 at ss (1.71 V, -40 C), tt and ff (1.89 V, 85 C), sparam bench from `make plots` on the extracted core of the first design, with the model dashed. Not yet redrawn for the second design.

.. figure:: plots/s11.png

   S11 of both ranges at code 8 at ss (1.71 V, -40 C), tt and ff (1.89 V, 85 C), sparam bench from `make plots` on the extracted core of the first design, with the model dashed. Not yet redrawn for the second design.

4.3 Noise and stability
-----------------------

The noise figure is that of the high range at code 8 from 0.3 to 2 GHz
(section 6). Stability is judged by Rollett K from 10 MHz to 10 GHz at codes
0 and 15 in both ranges (section 9).

===============  ==========  =====  ================  =======  =====  ====  ===============
Row              Limit       Worst  Worst at          Typical  Best   Unit  Status
===============  ==========  =====  ================  =======  =====  ====  ===============
nf_high          <= 5        4.73   ff, 85 C, 1.71 V  3.69     3.06   dB    met
nf_high_stretch  <= 4        4.73   ff, 85 C, 1.71 V  3.69     3.06   dB    missed, stretch
stability_k      >= 1        8.03   ss, 85 C, 1.89 V  9.87     14.20  none  met
resistor_noise   0.9 to 1.1  1.000  tt                1.000    1.000  none  met
===============  ==========  =====  ================  =======  =====  ====  ===============

The project row resistor_noise compares one res_high_po unit of the
kit with a plain resistor of the same value. It judges the kit's noise
model, on which the noise figure rests, and comes from that one schematic
device, not from the core.

4.4 Whole circuit in transient
------------------------------

The tran bench first solves the operating point of each range. It measures
the gain before trim at code 8 with a -30 dBm tone at 1 GHz in two 120 ns
runs that start from the settled state of each range, and takes the power
from the high range's operating point. The row function takes the larger
error of the two ranges against 12 dB and 3 dB. It then starts from all
nodes at 0 V, ramps the supply and the reference in 0.2 us, and times the
LNA drain into a 5 mV band around its operating point, in a run that keeps
the high range to 3.1 us and in one that changes the range at 1.6 us, both
without the tone.

================  =====  =====  =================  =======  =====  ====  =======
Row               Limit  Worst  Worst at           Typical  Best   Unit  Status
================  =====  =====  =================  =======  =====  ====  =======
function_typical  <= 1   0.62   tt                 0.62     0.62   dB    met
function          <= 3   2.83   ff, -40 C, 1.71 V  0.62     0.21   dB    met
power_high        <= 38  32.7   tt                 32.7     32.7   mW    met
settle_power_up   <= 1   1.88   ss, 85 C, 1.71 V   1.43     1.04   us    pending
settle_range      <= 1   1.08   ss, 85 C, 1.89 V   0.50     0.39   us    pending
================  =====  =====  =================  =======  =====  ====  =======

The typical gains in transient are 11.38 dB and 2.76 dB (run 4). The row
settle_power_up misses at every point, and settle_range at ss and 85 C
only. The supply current at tt is 18.2 mA in the high range and 13.5 mA in
the low range (run 7).

4.5 Model rows
--------------

The two rows below are judged from the model (section 7). iip3_low is the
model's low-range IIP3 at code 8, and model_agreement is the largest
distance over all 16 codes between the model's high-range gain at 1 GHz
and the transistors' gain from the same run. Typical is from run 9.

===============  ======  =====  =================  =======  =====  ====  ======
Row              Limit   Worst  Worst at           Typical  Best   Unit  Status
===============  ======  =====  =================  =======  =====  ====  ======
iip3_low         >= -5   -1.99  ss, 85 C, 1.71 V   2.54     4.25   dBm   met
model_agreement  <= 0.3  0.021  ff, 85 C, 1.71 V   0.015    0.009  dB    met
===============  ======  =====  =================  =======  =====  ====  ======

4.6 Control drive
-----------------

The project bench control_drive runs the S-parameters at codes 0, 8 and 15
in both ranges twice, once with every control pin (trim0 to trim3 and
low_gain) on an ideal source and once through 2 kohm from the same level.
The row control_s11 holds S11 from 0.3 to 2 GHz at code 8 through 2 kohm in
both ranges, and control_gain_shift the largest change of the 1 GHz gain
between the two drives over the six cases. Typical is from `signoff sim
signoff/mirga.toml control_drive --corner tt --at vdd=1.8 --at temp=27
--samples 0`.

==================  ======  ======  =================  =======  =======  ====  ======
Row                 Limit   Worst   Worst at           Typical  Best     Unit  Status
==================  ======  ======  =================  =======  =======  ====  ======
control_s11         <= -8   -9.92   ss, 85 C, 1.71 V   -11.79   -11.80   dB    met
control_gain_shift  <= 0.1  0.0001  ff, 85 C, 1.89 V   0.0001   0.00006  dB    met
==================  ======  ======  =================  =======  =======  ====  ======

The line filters inside the core (a res_high_po strip and 5.4 pF on each
control line) hold the switch gates still at RF, so the drive resistance
no longer moves the gain. The first design, without them, moved it by up to
0.215 dB.

5 Trim procedure
================

The figures of this section come from runs of the first design and were
not yet repeated on the second design.

Each part is trimmed once at 27 C and 1.8 V with a network analyser, and
the codes are then held over supply and temperature. The program is
`python3 -m mirga.trim`. The procedure is as follows.

1. Both ranges are set to the pre-trim code 8 and measured as two-port
   S-parameters at 1 GHz, with both ports referenced to 50 ohm and saved as
   Touchstone version 1 or 2 (RI, MA or DB, frequency in Hz, kHz, MHz or
   GHz).
2. Each measurement is renormalised to the application's 50 ohm source and
   100 ohm load before the gain is taken. Taken into 50 ohm without
   renormalising, the gain at code 8 would read 1.21 dB low at tt.
3. The gain at each code is predicted as the measured gain at code 8 plus
   the model's gain per code relative to code 8. The model's table is the
   nominal one at tt, 1.8 V and 27 C, mirga/nominal_gains.csv, which `make
   nominal-gains` writes.
4. The high range takes the code whose predicted gain is nearest 12 dB. The
   low-range target is the predicted high gain less 9 dB.
5. Each range is confirmed with at most two more measurements. The picked
   code is measured, and the model's step is scaled so that the prediction
   passes through both measured codes. If the first pick is code 8 itself,
   its neighbour on the target's side is measured instead, so the step is
   always seen. A new pick is measured only if it has not been measured
   yet.
6. The final code of a range is the measured code whose gain is nearest its
   target, and the low-range target is the final measured high gain less
   9 dB.

The trim bench runs exactly this procedure on the simulated part. It
writes each measurement as 50 ohm Touchstone and reads it back through the
same reader. It then holds the picked codes at the point of the row, and
it sweeps all 16 codes at 27 C and 1.8 V as a check that is not part of
the procedure. In the last whole signoff run, all 53 trim runs (every
corner point and the 8 mismatch samples) picked the code that the sweep
puts nearest the target, in both ranges, with 2 or 3 measurements a range.
At every point the renormalised measurement and the sweep into 100 ohm
agreed within 1e-9 dB.

The table below gives the measurements of run 8 at tt.

===========  =====  ====  ========
Measurement  Range  Code  Gain
===========  =====  ====  ========
1            high   8     11.66 dB
1            low    8     3.11 dB
2            high   7     12.00 dB
2            low    9     2.83 dB
===========  =====  ====  ========

The high range takes code 7 (12.00 dB). The low-range target is then
3.00 dB, and code 8 (3.11 dB) stays nearer it than code 9.

The specification requires the trim range to cover the spread of the gain
before trim at every corner. The high-range gain at code 8 spreads from
9.25 to 13.21 dB over the CI points, and the target lies at least 1.15 dB
inside the high-range span and 0.67 dB inside the low-range span (section
4.1). At tt, 1.8 V and 27 C the codes span the gains below, from the sweep
of run 8 on the extracted core.

====  ==========  =========
Code  High range  Low range
====  ==========  =========
0     14.75 dB    5.58 dB
8     11.66 dB    3.11 dB
15    9.52 dB     1.17 dB
====  ==========  =========

A step is therefore about 0.35 dB in the high range and 0.29 dB in the low
range. The steps are larger at the low codes (0.39 dB a step from code 0 to
8 in the high range, and 0.31 dB from code 8 to 15), because each code adds
equal conductance to the array. S11 rises at the low codes, which is the
case of the pending row s11_trimmed.

.. figure:: plots/gain_codes.png

   Gain at 1 GHz per code in both ranges at ss (1.71 V, -40 C), tt and ff (1.89 V, 85 C), model bench from `make plots`: transistors on the extracted core solid, the model fitted in the same run dashed.

6 Noise budget
==============

The noise figure is estimated from .noise with a noiseless 50 ohm source and
referred to a 290 K source, so F = 1 + inoise^2 / (4 k 290 K 50 ohm) at any
simulated temperature. The noise bench also prints the budget at 1 GHz in
units of F - 1, grouped by the nets of the extracted devices. The table
gives it at the worst point of nf_high (run 5) and at tt (run 2), both on
the extracted core with the bias schematic. The ff figures equal those of
the last whole signoff run.

======================================  ================  ===============
Group                                   ff, 85 C, 1.71 V  tt, 27 C, 1.8 V
======================================  ================  ===============
M1a and M1b                             0.57              0.40
Trim arrays with switches and holds     0.33              0.24
Follower and sink                       0.20              0.10
Bleed                                   0.12              0.07
RL                                      0.05              0.03
The rest                                0.15              0.11
Total F - 1                             1.44              0.96
NF at 1 GHz                             3.87 dB           2.92 dB
NF worst over 0.3 to 2 GHz              4.73 dB           3.69 dB
======================================  ================  ===============

The rest covers the cascodes, the range switches, Rgb, Rlow, the
follower's gate resistor, the coil losses and the bias block. The groups
add up to within 1 % of the total. M1a and M1b give about 40 % of F - 1 at
both points. The first design, with M1 at 4.8 mA and the feedback trim
alone, read 2.45 in all at ff (M1 1.32) and 5.87 dB at worst.

.. figure:: plots/noise_figure.png

   Noise figure of the high range at code 8 at ss (1.71 V, -40 C), tt and ff (1.89 V, 85 C), noise bench from `make plots` on the extracted core of the first design, with the model dashed. Not yet redrawn for the second design.

7 Model
=======

The figures of this section come from runs of the first design and were
not yet repeated on the second design.

The model (mirga/model.py) is the small-signal network of the front end,
solved by nodal analysis at each frequency. Its nodes are the pin, the
core input, the M1 gate, source and cascode node, the drain, both ends of
the trim array, and the follower's gate and source. The table below lists
its elements.

=========================  ==============================================================
Element                    Form in the model
=========================  ==============================================================
Lg, Ls                     coil of the top cell, L in series with its loss at a Q of 8
                           at 1 GHz
Cin                        capacitor, with the bottom-plate capacitance on the input
Rgb                        conductance from the gate to AC ground
M1                         gm and a transcapacitance, gmb, gds, Cgs, Cgd to the cascode node
Gate, source and drain     capacitances to the body through a body resistance
M2                         transconductance into the cascode node, with its capacitance
RL                         conductance from the drain to AC ground
Cfd, Cfg                   DC blocks in the drawn ratio of 6 to 11 units
Trim array                 Gbase + code x Gunit, where each unit includes its switch
Off and on units           an off unit's strip and open switch on the drain end, and the
                           channel capacitance of each on switch on the gate end
Holds                      conductance from each end of the array to vcm
Rlow                       part of Gbase in the low range, fitted with that range
Follower                   Cc, the gate resistor to vfollow, Cgs, gm, the sink's output
                           conductance and the source capacitance
Cout                       capacitor into the 100 ohm load
=========================  ==============================================================

Its parameters come from runs of the drawn core and the bias block at the
same corner, supply and temperature, all at the pins, because the core is
extracted and has no device to probe. The bench `model` makes four runs:
the core as a three-port (in, src and rf_out, each at 50 ohm, src on a bias
tee that returns through the DC loss of Ls) from 0.3 to 2.4 GHz at codes 0
and 15 of both ranges; a DC sweep of vgate by 60 mV either side in the low
range with the M1 current read at src; five steps of vsink by up to 40 mV
with an operating point and a 1 GHz three-port each; and the core's output
noise at 1 GHz. A least-squares fit of the network to the three-ports gives
the linear parameters, both ranges at once with the passives shared. M1's
K2 and K3 come from a polynomial of its DC transfer, the follower's from
its gm at the five sink currents, and one channel noise factor for every
MOS device from the core's output noise. The model then gives the gain
and S11 at every code of both ranges, the range step, the noise figure and
the IIP3 of section 8. The fit leaves between 0.014 and 0.020 in S at the
CI points.

The table below holds the model against the transistors of the same runs,
over the 12 points of the rows (three corners, both supply ends and both
temperature ends) of the last whole signoff run. The gain is at 1 GHz and
every code, S11 and NF from 0.3 to 2 GHz at code 8, S11 in both ranges and
NF in the high range. The NF on the transistors is that of the noise bench
(.noise with a noiseless source), and S11 that of the sparam bench.

==================================  ======================  ===========  =================
Figure                              Largest distance        At tt        Worst at
==================================  ======================  ===========  =================
High-range gain (model_agreement)   0.051 dB                0.017 dB     ff, 85 C, 1.71 V
Low-range gain                      0.039 dB                0.029 dB     ff, 85 C, 1.71 V
S11                                 0.57 dB                 0.41 dB      tt, 85 C, 1.89 V
NF                                  0.59 dB                 0.36 dB      ff, -40 C, 1.71 V
==================================  ======================  ===========  =================

The model's NF is lower than the transistors' by up to 0.59 dB, because
the channel noise factor (1.56 to 1.81) is fitted at 1 GHz and code 8 and
the model has no noise from the bias block or the cascodes of its own. The
S11 distance is largest where S11 is deepest, near -15 dB at tt. The
"At tt" column is from run 9, at 1.8 V and 27 C.

Some parameters trade against each other at the ports and are not each
physical. M2's transconductance and the cascode node's capacitance fit
only as their ratio, which puts the cascode pole far above the band. The
difference term of the IIP3 (10 MHz) is taken from the fitted network,
below its fitted band.

The planted fault trim_bus_order crosses trim2 and trim3 where the top cell
wires the core. Codes 0 and 15 do not see it, so the fit does not either,
and only the agreement at every code can catch it. In the last whole
signoff run model_agreement read 1.29 to 1.59 dB with the fault, at all
12 points.

8 Linearity
===========

The figures of this section come from runs of the first design and were
not yet repeated on the second design.

The specification takes the low-range IIP3 at 1 GHz from the model, and
the row iip3_low holds it at -5 dBm or more. The model takes the IIP3 at
code 8 from a Volterra series of two weak nonlinearities in its network.
One is the M1 channel current in its gate-source voltage, with K2 and K3
from the DC sweep of vgate. The other is the follower's current in its own
gate-source voltage, with K2 and K3 from its gm at five sink currents. The
second-order products at the sum (2 GHz) and the difference (10 MHz) of the
tones are fed back through the network and mix again with the tones, so the
feedback that linearises a matched input is counted.

The model is held against the transistor two-tone sweep of `make two-tone`
(*MIRGA crossed corners and large signals*, section 3). That sweep drives
the low range at code 8 with two tones of equal available power at 1.00
and 1.01 GHz. It takes the worse third-order product at the 100 ohm load
and extrapolates lines of slope 1 and 3 from -35 to -25 dBm a tone. Both
are referred to the available power of one tone. The table below gives
both figures at tt and at the eight ends of the rows. The transistor
column is from that sweep, and the model column is from run 9 at tt and
from the last whole signoff run at the ends, all on the extracted core
with the bias schematic.

=================  ===========  =========  ===================
Point              Transistors  Model      Model - transistors
=================  ===========  =========  ===================
tt, 27 C, 1.8 V    -1.14 dBm    -1.05 dBm  +0.09 dB
ss, -40 C, 1.71 V  -3.39 dBm    -3.21 dBm  +0.18 dB
ss, -40 C, 1.89 V  -3.01 dBm    -2.87 dBm  +0.14 dB
ss, 85 C, 1.71 V   -0.72 dBm    -0.65 dBm  +0.07 dB
ss, 85 C, 1.89 V   -0.34 dBm    -0.28 dBm  +0.06 dB
ff, -40 C, 1.71 V  -0.31 dBm    -0.57 dBm  -0.26 dB
ff, -40 C, 1.89 V  -0.02 dBm    -0.24 dBm  -0.22 dB
ff, 85 C, 1.71 V   1.51 dBm     1.24 dBm   -0.27 dB
ff, 85 C, 1.89 V   1.97 dBm     1.64 dBm   -0.33 dB
=================  ===========  =========  ===================

The model lies within -0.33 and +0.18 dB of the transistors. Both put the
worst point at ss, -40 C and 1.71 V, 1.6 to 1.8 dB above the limit. At tt
the model gives -0.70 dBm with M1 alone and +14.1 dBm with the follower
alone, so M1 sets the IIP3 and the follower costs about 0.35 dB of it.

The model holds the third-order terms only and does not compress. The
transistor sweep compresses the fundamental by 1 dB at -16.69 dBm a tone
at the worst point and at -14.67 dBm at tt, and the IM3 products grow more
slowly than 3:1 above about -13 dBm.

.. figure:: plots/two_tone.png

   Fundamental and IM3 at the load against the power of each tone, low range, code 8, transistors at tt and at ss, -40 C, 1.71 V from `make two-tone` on the extracted core, and the model at tt (dashed).

9 Stability
===========

Stability is judged by Rollett K with a 50 ohm input port and a 100 ohm
output port, from 10 MHz to 10 GHz, in both ranges at codes 0 and 15. The
table gives the least K of each case and the frequency where it falls, at
tt (run 3) and at the worst point of the last whole signoff run (run 6),
both on the extracted core.

The least K over all four cases is 9.87 at tt (run 3) and 8.03 at ss,
85 C and 1.89 V (run 6), both in the high range at code 0, and K stays
between 8.03 and 14.20 over the CI points. The bench also prints the
Edwards-Sinsky mu, which stays above 1 (1.010 at tt and 1.012 at the worst
point). The first design's case table, with the frequency of each least K,
was not repeated.

10 Layout
=========

The core is 543.0 x 279.4 um. It is drawn by a gdstk script, and Magic's
generators draw the kit's devices. The LNA takes the west side with its 47
MIM units in seven columns, the 840 um M1 row (170 fingers with a dummy at
each end) with M2 over it, the bleed and RL at the drain band, and the
switches and bias resistors at its east end. East of it, across a routing
channel, the trim arrays sit on the south vss strap, their feedback and
shunt units in one common-centroid row with a dummy at each end and their
32 MIM units around it. The buffer, with its 21 MIM units in a 7 x 3 grid
and the 600 um follower east of them, sits over the trim arrays, and Cvcm
beside them. A vss mesh ties every ring on all its sides and joins the
rings and the bypass plates to the core's vss strap. `make layout` prints
the resistance of the worst path from each ring and plate to the vss pin,
figured from the drawn metal, and tests/test_ground.py holds it under
1 ohm. The worst is 0.90 ohm, from the M2b gate pull-down's ring in the
LNA.

.. figure:: layout.png

   mirga_core on its main layers, drawn by layout/plot.py (`make plots`) from the GDS that `make layout` writes.

The table below gives the state of the drawn core as the last whole
`signoff run signoff/core.toml` recorded it, which ended SIGNOFF PASS.

===============  ======================================================
Check            Result
===============  ======================================================
DRC              zero errors in KLayout and in Magic
LVS              netgen match, 192 devices and 16 ports
Extraction       Magic, capacitance only, used by the rows of section 4
s11_high (core)  -9.92 dB at worst, against -8 dB
Planted fault    trim_unit_wrong_bit, caught by LVS
===============  ======================================================

The planted fault trim_unit_wrong_bit draws the west pair of bit 1 on the
bit 2 lines, a slip in the common-centroid order, and the core
configuration requires LVS to fail on it.

11 Open items and limits of the figures
=======================================

The rows and parts below stand in signoff/pending, with the best figure of
each row that has one.

===============  ==========================================================================
Item             State
===============  ==========================================================================
settle_power_up  1.88 us at ss, 85 C, 1.71 V (1.43 us at tt), five attempts recorded
settle_range     1.08 us at ss, 85 C, 1.89 V (0.50 us at tt), one attempt recorded
well-junction    the follower's p-well to deep n-well junction, left out by extraction
===============  ==========================================================================

The well junction is about 0.1 pF on the first design's follower source,
and Magic leaves it out of the extracted netlist, so no figure of this
datasheet includes it. `make well-junction` adds 0.1 pF there at ss,
-40 C, 1.71 V and ff, 85 C, 1.71 V, and the gain moves by 0.002 dB at most,
the flatness by 0.009 dB and S11 by 0.016 dB. Three stretch rows miss and
gate nothing: s11_high_stretch at -9.92 dB, s11_low_stretch at -9.97 dB
and nf_high_stretch at 4.73 dB.

Sections 5, 7 and 8 and the curves of sections 4 and 6 still give the
figures of the first design, from runs that were not repeated on the
second design. They stand in signoff/pending as datasheet-first-design.

Five runs stay outside CI as make targets, and their results are recorded
in *MIRGA crossed corners and large signals*. `make crossing` runs the
sparam, noise, tran and trim benches at the four crossed corners, `make
large-signal` runs the tran bench with a -20 dBm tone where the headroom
is least, `make two-tone` runs the two-tone sweep of section 8, and `make
package` and `make well-junction` run the package and the well junction.
The large-signal and two-tone runs were not repeated on the second design.

Every row holds with Ls of 0.45 nH as the whole source return, bond wire
included, and with no pad capacitance at rf_in. The top cell has the
parameters pad_capacitance and src_bond_inductance for a package, both 0
by default. `make package` sets 0.3 pF at rf_in and 0.5 nH more in the
source return, at ss, -40 C, 1.71 V and ff, 85 C, 1.71 V. The high-range
S11 then rises to -5.43 dB at ss and code 8, the gain falls by 1.4 to
1.8 dB, the flatness reaches 2.8 dB and the noise figure 5.48 dB at ff and
code 8, while the low-range S11 stays below -10 dB. A package of that size
needs Ls reduced by the bond and the pad taken into the input match.

The figures do not include the inductance or resistance of the core's
wiring, because the extraction is capacitance only. The coils are an
inductor in series with a resistor, with no capacitance or coupling, and no
ESD model is in the benches. The bias block is a schematic
with estimated wire loads, and the reference current is a behavioural
source. Mismatch is sampled at tt only, with 8 samples. The trim rows take
the gain at 1 GHz as the simulator gives it, with no error from a network
analyser or its fixture.
