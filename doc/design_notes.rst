Design notes
============

Failures met while the blocks were designed, each with its cause and the fix that stands in the
netlist. Figures are from ``signoff sim`` runs of the block's own bench on the schematic, at the corner
named, made while the block was designed; those runs are not kept.

Comparator
----------

- **Tail current 60% high.** One 8u/1u tail against a 2u/1u diode sat in weak inversion and gave
  32 uA for 20 uA. The tail is now four separate 2u/2u copies of the bias diode, in strong inversion.
- **Preamp gain capped at about 6.** A 10u/0.5u pair loaded its 40 kOhm resistors with about 77 kOhm
  of its own output resistance. A 20u/1u pair helps, but loads of 40 kOhm or more pushed the pair into
  triode at fast, 85 C and 1.08 V (gain 0.5). The first cut kept the load drop under about 0.45 V,
  which gave a gain of 6.2 at typ, 7.2 at slow and 5.6 at fast, against the 8 of the budget.
- **Single preamp stage out of saturation at ff, 85 C, 1.08 V.** The load drop of the first cut was
  set by VREF and a resistor ratio, so it did not follow VDD, and with the 0.78 V input common mode
  the input pair kept only 0.08 to 0.10 V of V_DS at that crossing. Its gain fell to 3.0 (bcs) and
  2.2 (wcs), and the offset sigma rose to 6.5 mV. The weak-inversion gain of one resistively loaded
  stage is about its load drop over n times kT/q, so a gain of 8 needs a drop that the crossing
  cannot give. The preamp is now two stages with a drop of about 0.25 V each, and the second stage
  sits at the first one's output common mode, so its pair keeps about its own V_GS of V_DS.
- **Offset of 2.78 mV sigma.** The output code carries the mean of both comparators' offsets, which
  calibration does not remove, so each comparator is held to about 1.15 mV sigma. The latch's own
  offset divided by the preamp gain was most of the first cut's figure. With the gain at 16 to 32
  the latch adds about 0.4 mV, and the first pair is 48u/2u (96 um2, about 0.56 mV sigma of
  threshold mismatch for the pair) with 1 um wide loads. Runs on the schematic, 10 mismatch samples
  each (``signoff sim benches/crossings.toml comparator_offset --samples 10``), split the typ figure
  of a 40u/1.5u pair with 0.5 um loads, 1.02 mV, into 0.39 mV with mismatch on the latch alone and
  0.30 mV with mismatch on the resistors alone.

The table compares the first cut with the final comparator at typ and at the worst crossing. The
"before" figures are those of the review of the first landing, on the schematic. The "after" figures
are on the extracted layout: at typ from the ``signoff run`` of commit ``3dd456e``, at the crossing
from ``make crossings`` on the same commit.

.. list-table::
   :header-rows: 1

   * - figure
     - first cut, typ
     - first cut, ff 85 C 1.08 V
     - final, typ
     - final, ff 85 C 1.08 V (bcs / wcs)
   * - preamp gain
     - 6.2
     - 3.0 / 2.2
     - 21.7
     - 16.0 / 18.0
   * - smaller input-pair V_DS
     - 
     - 0.08 to 0.10 V
     - 0.37 V
     - 0.22 / 0.20 V
   * - offset sigma, 10 samples
     - 2.78 mV
     - 6.5 mV
     - 0.94 mV
     - 1.04 / 1.00 mV
   * - noise, estimate from .noise
     - 146 uV
     - 337 uV
     - 88 uV
     - 110 / 103 uV
   * - delay at 1 mV
     - 0.68 ns
     - 
     - 1.44 ns
     - 1.48 / 1.48 ns
   * - comparator supply power
     - 
     - 
     - 47 uW
     - 49 / 42 uW

- **Decision memory.** A NAND SR latch hung directly on the StrongARM outputs loaded them by its held
  state, and -1 mV right after a positive full-scale decision still decided 1. Inverters now isolate
  the latch outputs, and the SR latch is a NOR pair.
- **Offset.** A 2u/0.2u latch pair with 1u/0.13u cross pairs gave 3.5 mV sigma at typ. With 4u/0.4u
  and 2u/0.26u it is 2.56 mV.
- **Bench traps.** Brace parameters are not seen inside ``.control``, so the decks pass them with
  ``.csparam``. A restrictive ``.save`` makes ``.noise`` abort with no data. Twenty points a decade
  moved the noise band edge in 12% steps, so the noise deck uses 100.

Mismatch and crossings
----------------------

These runs are outside CI. ``benches/crossings.toml`` adds the crossings of the supply, temperature
and passive ranges to the converter's configuration, with rows for the dc bench under mismatch and
for the nominal sampler and delta benches. ``make dc-mismatch``, ``make crossings`` and
``make vref-wire`` run them.

**DC errors with mismatch.** The dc bench with 5 mismatch samples at each corner, the comparator
extracted, on commit ``3dd456e`` (``signoff sim -j 2 benches/crossings.toml dc --corner C --samples 5``,
one run per corner). Every sample meets 3 LSB at typ and 6 LSB at slow and fast. The output carries
the mean of both comparators' offsets, which calibration does not remove, and that is most of the
error.

.. list-table::
   :header-rows: 1

   * - corner
     - nominal
     - sample 1
     - sample 2
     - sample 3
     - sample 4
     - sample 5
   * - typ
     - 0.50 LSB
     - 1.84 LSB
     - 1.03 LSB
     - 1.24 LSB
     - 1.01 LSB
     - 1.00 LSB
   * - slow
     - 0.60 LSB
     - 1.59 LSB
     - 1.03 LSB
     - 1.24 LSB
     - 1.00 LSB
     - 1.00 LSB
   * - fast
     - 0.75 LSB
     - 1.84 LSB
     - 1.45 LSB
     - 1.27 LSB
     - 1.01 LSB
     - 0.75 LSB

**Comparator offset.** Sigma of 10 mismatch samples on the extracted comparator, commit ``3dd456e``:
typ from the ``signoff run``, slow and fast from ``signoff sim signoff/adc.toml comparator_offset
--corner slow,fast --samples 10``, the crossings from ``make crossings``. The ramp moves 0.25 mV a
clock cycle, so each sample's offset is read to that step.

.. list-table::
   :header-rows: 1

   * - corner
     - offset sigma
   * - typ
     - 0.94 mV
   * - slow
     - 0.79 mV
   * - fast
     - 1.11 mV
   * - ss, -40 C, 1.32 V, wcs
     - 0.81 mV
   * - ff, 85 C, 1.08 V, bcs
     - 1.04 mV
   * - ff, 85 C, 1.08 V, wcs
     - 1.00 mV
   * - ss, -40 C, 1.08 V, bcs
     - 0.84 mV

**Crossings.** The comparator rows are from ``make crossings`` on commit ``3dd456e`` with the
comparator extracted. The sampler (SFDR deck) and the whole converter (delta deck) ran without
mismatch on commit ``1da5af9``, whose comparator still had the 20u/1u second pair and the output
MIM capacitors and was simulated as a schematic; the delta deck ran again at ff, 85 C, 1.08 V on
``3dd456e``. On ``1da5af9`` the SFDR at ss, -40 C, 1.32 V was refused, with a residue of 3.02 LSB
read over the post's 3.0 LSB guard. After the stimulus fix described under Sampler, the SFDR deck
ran again at the four crossings without mismatch on commit ``aec40a2`` with the final comparator
extracted, and once more with the sampler of the device-stress work (below). Every row is met at
every crossing. The step-1 common-mode shift of the delta deck is
the project's own check, under 1 mV expected.

.. list-table::
   :header-rows: 1

   * - figure
     - ss, -40 C, 1.32 V, wcs
     - ff, 85 C, 1.08 V, bcs
     - ff, 85 C, 1.08 V, wcs
     - ss, -40 C, 1.08 V, bcs
   * - comparator delay at 1 mV
     - 1.34 ns
     - 1.48 ns
     - 1.48 ns
     - 2.30 ns
   * - comparator noise, estimate
     - 66 uV
     - 110 uV
     - 103 uV
     - 71 uV
   * - smaller preamp input-pair V_DS
     - 0.46 V
     - 0.22 V
     - 0.20 V
     - 0.41 V
   * - preamp gain
     - 32.2
     - 16.0
     - 18.0
     - 26.3
   * - SFDR, nominal
     - 89.1 dB
     - 92.3 dB
     - 88.8 dB
     - 86.8 dB
   * - largest residue read, nominal
     - 2.23 LSB
     - 1.71 LSB
     - 1.52 LSB
     - 1.61 LSB
   * - held delay, nominal
     - 5.80 ns
     - 4.11 ns
     - 4.61 ns
     - 5.09 ns
   * - delta step, nominal
     - 32 LSB
     - 32 LSB
     - 32 LSB
     - 32 LSB
   * - step-1 common-mode shift
     - -0.09 mV
     - -7.6 mV
     - -7.8 mV
     - -0.16 mV
   * - ``cdac_delta`` at ff, 85 C, 1.08 V (bcs) and ss, -40 C, 1.32 V (wcs)
     - 32.08 LSB
     - 32.09 LSB
     -
     -

The SFDR, residue, delay, delta and common-mode rows are from ``signoff sim benches/crossings.toml
sampler delta --samples 0`` on commit ``bb2dbe1`` (extracted comparator and CDAC arrays), the
``cdac_delta`` row from ``signoff sim signoff/cdac.toml cdac_delta --corner typ,slow,fast --at
vdd=1.08,1.32`` on the same commit, which meets every row of ``signoff/cdac.toml`` at all six points
(delta 32.08 to 32.09 LSB, step error 0.065 to 0.077, top parasitic 304 to 308 fF). With the
schematic array (commit ``a27384a``) the SFDR was 72.1 to 81.6 dB at the crossings and the step-1
common-mode shift -11.1 mV at ff, 85 C, 1.08 V. The comparator rows are from ``make crossings`` on ``3dd456e``. The
comparator benches moved to the converter's own common mode later, and the comparator rows of
``signoff/adc.toml`` now run at 0.78 and 0.81 V at both supply ends; at ff, 85 C, 1.08 V they give
1.49 ns, 110 uV and 0.195 V at 0.81 V.

**Reference through a bond wire.** The dc deck at typ with VREF fed through 10 Ohm and 2 nH
(``make vref-wire`` on commit ``1da5af9``, comparator as on that commit) converts all nine inputs
within 0.34 LSB, against 0.20 LSB with the ideal feed on the same comparator.

**Runs for the datasheet.** The datasheet's integration figures come from runs on the circuit of
commit ``bb2dbe1``, each named there with its command. ``make dc-mismatch`` gave these largest
errors, and ``python3 -m bidbranch.dc_offset`` the output offset of each sample (the mean error over
the eight distinct inputs):

.. list-table::
   :header-rows: 1

   * - corner
     - nominal
     - sample 1
     - sample 2
     - sample 3
     - sample 4
     - sample 5
   * - typ
     - 1.1 LSB
     - 1.4 LSB
     - 0.4 LSB
     - 1.1 LSB
     - 0.6 LSB
     - 0.4 LSB
   * - slow
     - 1.1 LSB
     - 1.1 LSB
     - 0.9 LSB
     - 1.1 LSB
     - 0.4 LSB
     - 0.4 LSB
   * - fast
     - 1.1 LSB
     - 1.4 LSB
     - 0.8 LSB
     - 1.1 LSB
     - 0.6 LSB
     - 0.4 LSB

With the schematic arrays (commit ``f98b678`` and its successors) the nominal runs read 0.50 to
0.75 LSB and the samples at most 1.24 LSB, and sample 5 at slow stopped in the diode of the
isolation box that the sampler then carried. The output offset without mismatch is now -0.69 to
-0.75 LSB, against -0.27 to -0.29 LSB with the schematic arrays. The common-mode conversion of the
array alone, solved from its extraction, accounts for about -0.2 LSB of the change, and no run
separated the rest. The static transfer of
the model, mapped to 10-bit codes, misses up to 6 codes in one of the 100 draws after calibration
and none in the median draw (``python3 -m bidbranch.linearity`` on the model parameters of the CI
run at the three corners).

Comparator layout
-----------------

The comparator is drawn by ``layout/comparator.py``, a klayout.db script that places the kit's
PCells one at a time and writes ``build/layout/comparator.gds`` from ``make build``. It takes the
device sizes from ``cells/comparator.spice``, so a resize needs no edit of the script as long as
every split device still splits into two equal instances. ``make layout-png`` redraws
``doc/comparator_layout.png``. The estimated wire capacitors have left the schematic, because the
extraction now gives the wiring.

The devices sit in rows, each centred on the vertical axis of the block, from the bottom up:

.. list-table::
   :header-rows: 1

   * - Row
     - Contents
   * - tails
     - the six bias-tail units, those of stage 1 outside, with a substrate tap on the axis
   * - stage1
     - first input pair as A B B A, instances of 24u/2u in two fingers, dummies and taps outside
   * - loads
     - the four loads interdigitated as 1m 1p 2m 2p and mirrored about the axis, dummies outside
   * - stage2
     - second input pair as A B B A, instances of 5u/1u in two fingers
   * - latch_input
     - StrongARM input pair as A B B A around the latch tail
   * - latch_nmos
     - cross-coupled NMOS as A B B A with a dummy between the inner halves, set inverters at the ends
   * - latch_pmos
     - cross-coupled PMOS as A B B A, then the resets and the set inverters, mirrored
   * - logic_pmos, logic_nmos
     - SR latch halves back to back, the output driver and its dummy load outside, the clock gate
       on the right

Each row has a channel below it for sources and drains and one above it for gates. The logic NMOS
row is flipped, so that it shares the gate channel of the logic PMOS row, whose gates carry the same
nets at the same places. A terminal reaches the nearest Metal3 track of its net in the channel by a
Metal2 stub, and Metal4 columns join the tracks of a net in different channels. The two nets of a
pair take columns at mirrored places, and the supplies, tails and ``eval`` take one column on each
side of the axis. In the analog channels each pair runs between two rail tracks, and both tracks of
a pair are drawn over the same extent, mirrored about the axis. Every NMOS row has substrate taps at
both ends, and each PMOS row has one NWell and one pSD with a well tap at each end.

We made these matching choices:

- Every split device has two fingers per instance, so each drain lies between two sources of its
  own and both halves of a pair see the same neighbours.
- Each load is two series halves of five legs. A half has one bend fewer than the whole, so its legs
  are longer by a tenth of a bend (8.13 um for the 1 um loads, 8.07 um for the 0.5 um loads). The
  PCell then gives 2 x 11.89 kOhm against 23.69 kOhm for the whole, and the two extra contact
  heads make most of the difference.
- The SR latch's input inverters sit in the latch rows, so ``latm`` and ``latp`` stay within the
  latch rows and never run beside the clock gate's nets.

The sign-off run ``signoff run signoff/comparator.toml`` passes with zero DRC errors, an LVS match
and the planted layout fault caught by LVS. Its figures and those of the schematic without wire
loads (``signoff sim signoff/comparator.toml comparator --schematic``) are:

.. list-table::
   :header-rows: 1

   * - Figure
     - typ
     - slow
     - fast
   * - delay, extracted (ns)
     - 1.44
     - 2.29
     - 1.05
   * - delay, schematic (ns)
     - 0.59
     - 0.91
     - 0.43

The extracted delays are those of the clean-clone CI run of commit ``b2897fb``, with the input
common mode at 0.79 V; the schematic delays are from the first layout's runs. The block has
9,621 um2 of drawn area (signoff's ``comparator.area_um2``) and 419 fF of wiring capacitance
(``comparator.wiring_fF``) in that run. The converter configuration gives the same 1.44 ns at typ,
and 1.84 ns at typ and 1.08 V.

Failures met while the layout was brought up:

- **Fingers drawn at the total width.** The first layouts drew strips and gate bars at the
  instance's total width, not its finger width, so every two-finger instance had floating gates and
  LVS found six extra devices. The script now works from ``w / ng``.
- **Port label off its metal.** ``dec`` had a track only 0.3 um long and its label fell beside it.
  Every track is now at least 1 um long, and the label sits in the middle of its pin box.
- **NBL.a at the well taps.** The deck derives a buried layer from NWell wider than 3 um. In the
  logic PMOS row, with its 3 um buffer, that layer left a 0.93 um tab of the tap's own nBuLay. The
  NWell of a PMOS row now reaches 1.5 um past the taps, so the derived layer covers them.
- **pSD.b, M1.d and grid errors.** PMOS implants 0.24 um apart, 0.3 um strips under the Metal1
  area, and centres off the 5 nm grid. Each PMOS row now has one pSD, strips are 0.29 um wide and
  reach 0.05 um below the active, and every coordinate is snapped.
- **Wrong decision on the extracted layout.** The first LVS-clean layout decided 0 for +1 mV after
  the negative full-scale input at typ. The ``eval_b`` column ran beside ``latp`` for 40 um
  (6.6 fF between the two), and the nets of a pair differed by up to 3.4 fF. The set
  inverters moved into the latch rows, pair instances got two fingers, and pair tracks got rails
  around them and equal extents.
- **Slow decision.** The next layout took 3.45 ns at slow. ngspice runs of its extracted slow deck,
  each with the wiring capacitors of one group of nets removed, showed that the SR latch nets cost
  most (1.7 ns) and the clock gate's nets next (1 ns). The SR latch halves now sit back to back with
  the clock gate beside them (2.50 ns at slow), and the two logic rows share one gate channel.
- **Offset from the dummies at fast.** A run at fast decided 0 for +1 mV. Stubs of a rail went to
  its farthest track and ran beside ``dim`` from the outer cross-coupled halves, which face the
  dummies with their sources, so ``dim`` carried 1.9 fF more than ``dip``. Stubs now end at the
  nearest track of their net, and a dummy between the inner halves gives ``dip`` the same grounded
  neighbour. The difference is 0.8 fF and fast decides within 1.06 ns.

- **Noise bench without its latch stage.** The noise bench instantiates ``comparator_latch_input``,
  which lived only inside the comparator's schematic. Once the comparator was simulated from its
  extraction, which is flat, signoff no longer supplied that subcircuit and the bench stopped with
  "unknown subckt". ``make build`` now cuts the subcircuit out of ``cells/comparator.spice`` into
  ``build/comparator_latch_input.spice``, which ``signoff/adc.toml`` includes in every simulation.
- **Preamp memory on the extracted layout.** At ff, 85 C, 1.32 V with wcs passives the extracted
  comparator decided 1 for -1 mV after the positive full-scale input and 0 for +1 mV after the
  negative one, and at fast the margin was thin. One ns before the decision the preamp output still
  read +11 mV where -17 mV was due (-8 mV at fast), because the first stage's output settled with a
  time constant of about 5 ns. Its load was the 20u/1u second pair with its Miller capacitance and
  34 fF of wiring, and the second stage carried the two 50 fF output MIM capacitors besides its
  25 fF of wiring. The second pair is now 10u/1u and the MIM capacitors are gone, and the same
  crossing reads -17.3 mV (-16.6 mV at fast, -28.5 mV at slow) in ``signoff sim`` runs of a copy of
  the delay deck that prints the preamp output. The wider band leaves the noise estimate at 109 uV
  at fast (``signoff sim signoff/adc.toml comparator_noise --corner fast``), against the 250 uV of
  the stretch row.

CDAC array
----------

Each branch's array is drawn by ``layout/cdac.py``, a klayout.db script that places the kit's
``cmim`` PCell as a 1.15 um square unit (2.17 fF at typ) and writes ``build/layout/cdac.gds`` from
``make build``. The schematic ``cells/cdac.spice`` builds every capacitor from binary groups of that
unit (``cdac_u1`` to ``cdac_u256``), never with ``m``, so every unit keeps its own mismatch draw in
simulation. The script reads the unit count of every bottom net from those groups through
``bidbranch/weights.py``, which also writes the nominal weights (272, 144, 72, 40, 22, 12, 6, 4, 2,
1, 1 and delta 32 LSB). A change of a group line therefore changes the schematic, the nominal
weights and the drawn array together.

- **Grid.** 48 columns of 46 units at a pitch of 3.42 um by 2.60 um, 2,208 units, with a dummy row
  above and below and a dummy column at each side (192 dummies). The array with its buses and the
  two reset switches is 180 um by 180 um.
- **Placement.** Every unit has a partner of the same capacitor at the point mirrored about the array
  centre, so every capacitor's centroid is the centre and a linear gradient leaves every ratio alone.
  Capacitors of more than 12 units fill whole columns from the outside in (Cs first), the smaller
  ones the two centre rows. Odd units go in couples, one unit and its mirror image, such as the
  single units of steps 10 and 11.
- **Sides.** The columns run P, then pairs N N, P P and so on to the centre, mirrored about it. P and
  N share every part of the array, and every column strip but the outermost has one neighbour of
  each side, so every unit sees the same coupling to both top plates.
- **Top plates.** A TopMetal1 strip over each column joins the units' top plates. The P strips end in
  a TopMetal1 bus above the array (``top_p``), the N strips in TopVia2 landings under a TopMetal2
  bus (``top_n``).
- **Bottom plates.** Each unit's plate drops through a Via4 and Via3 island to one of six Metal3
  track places under its column, one track for each net in the column, spread over the six places
  when the column holds fewer nets. The tracks run down to Metal2 buses 1 um apart below the array,
  and each bus ends in a Metal3 port at the bottom edge in the schematic's port order. Under the
  plates the tracks are hidden from the top-plate strips, and through the 0.25 um gaps between plate
  rows a strip sees a Metal3 track three levels down only weakly.
- **Dummies.** The dummy row above the array belongs to each column's strip, both plates on it. The
  dummy column at the left carries ``top_p`` and the one at the right ``top_n``, both plates on each,
  and the dummy row below is on VSS with the substrate tie and the ``vss`` port at its left end.
  LVS drops every dummy, because both its plates are on one net.
- **Reset switches.** The two PMOS of the top-plate reset sit left of the array in one n-well on
  ``vref``, and their drains rise to the two top buses.

The configuration ``signoff/cdac.toml`` signs the array off on its own: DRC, LVS, extraction and the
bench ``benches/cdac_delta.sp``, which samples plus and minus full scale through the real sampler,
then switches the delta plates and both moves of every step through their real drivers, and scales
each top-plate step by the measured full-scale step (1024 LSB). ``signoff/adc.toml`` lists the array
with its layout, so every converter bench simulates its extraction.

On this machine, with no other work running, Magic extracts the final array in 1 to 2 s, LVS takes 1
to 2 s and the kit's DRC deck 6 s (``signoff run --only drc,lvs,pex`` on a scratch configuration of
the layout of commit ``a0af68d``). In the clean-clone CI run of ``bb2dbe1``, beside the other
configurations, they took 8, 9 and 17 s and the bench 133 s. Started together on the loaded machine
after that run, a dc run at typ took 156 s with the comparator and both arrays extracted and 124 s
with every block a schematic (``signoff sim signoff/adc.toml dc --corner typ``, with and without
``--schematic``). Its rows on the extracted array, from the CI run:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - typ, slow, fast (worst)
   * - ``cdac_delta_drawn``
     - 30 to 34 LSB
     - 32.08 to 32.09 LSB
   * - ``cdac_step_error``, worst step error over its redundancy
     - at most 1
     - 0.065 to 0.077 (step 8, 0.03 to 0.04 LSB from nominal)
   * - ``cdac_top_parasitic``, load of a top plate beyond its capacitors (missed)
     - at most 150 fF
     - 304 to 308 fF

The 308 fF are mostly the 258 fF between the two top buses and strips, which the extraction gives
as a capacitor from ``top_p`` to ``top_n``, and 52 to 54 fF from each top plate to VSS. The row's
bound comes from the tester's delta window: one LSB must reach at least 0.665 mV at the comparators,
and at fast the converter gives 0.62 mV (delta bench, CI). With the comparator as drawn, the array's
share of the load would have to halve, which the bench reads as about 150 fF (the derivation is in
``signoff/cdac.toml``). The first bound, 400 fF, took the comparator's load from an earlier model
bench and left out the coupling between the tops, which counts twice for a differential signal. The
row is missed and listed in ``signoff/pending`` with the three column orders tried. The bottom
plate of Cs carries 258 fF a branch beyond its capacitors: 78 fF to VSS, 85 fF to the other side's
Cs and the rest to the step-5, step-1 and step-6 tracks that share its columns.

Failures on the way. The figures of the first three come from scratch extractions
(``signoff run --only drc,lvs,pex`` on a scratch configuration of the array) and a scratch script,
not kept, that solved both floating top plates of each extracted netlist for every step:

- **P and N columns alternating one by one.** Every TopMetal1 strip faced two strips of the other
  top plate over 1.78 um for the whole column, and the extraction gave 461 fF between ``top_p`` and
  ``top_n``. Groups of four columns of one side brought it to 126 fF, but the units at the edge of a
  group saw more of the other top plate than those inside, and step 2 came out 0.76 LSB and step 5
  0.64 LSB over nominal. The final order in pairs gives every unit the same neighbours at 258 fF.
- **Tracks seen through the row gaps.** With the tracks on Metal4 just under the plates, each strip
  saw every track that passed under a 0.25 um gap between plates. A capacitor in the centre rows,
  whose track runs half the column, had 0.275 fF of extra top-plate coupling a unit against 0.205 fF
  for Cs, and step 5 read 0.34 LSB high, 1.27 LSB summed over the steps. Metal5 shields in the gaps
  made it worse, because the openings on either side of a shield add up to more than one gap. The
  tracks moved to Metal3 under grounded Metal4 strips, and every step came within 0.13 LSB.
- **Load on the Cs bottom plate.** With those strips, tracks at the smallest pitch and buses 0.41 um
  apart, the bottom plate of Cs carried 604 fF a branch beyond its capacitors: 248 fF to VSS, mostly
  the Metal4 strips, 115 fF to the other side's Cs, 83 fF each to the two step-5 plates whose tracks
  ran beside it, and more to the step-1 and step-6 tracks. Each pin then loaded its source with
  3.9 pF while tracking, and the tracking delay grew from 3.6 to 5.0 ns. Spreading the tracks over
  their column's six places, the buses to a 1 um pitch and dropping the Metal4 strips bring it to
  about 250 fF. On Metal3 the tracks are deep enough that the strips are not needed: the steps stay
  within 0.13 LSB of nominal (0.65 LSB summed), against 0.11 LSB (0.52 LSB summed) with them.
- **One top plate with both outer edges.** Point symmetry makes the two outer columns the same side.
  With the dummy columns on VSS, ``top_p`` had 84 fF to VSS and ``top_n`` 62 fF, so Cs/Ct differed by
  0.8% between the sides and the 0.5 V input common mode turned into an offset of about 2 LSB. The
  dc bench read a 3.1 LSB error at typ, over its 3 LSB limit. The dummy columns now carry one top
  plate each, the loads to VSS are 77 and 75 fF, and the common mode gives -0.32 LSB at the array.
  The dc bench reads 1.1 LSB at typ.
- **Held delay.** The array slows the tracking, and the held value became the input of 4.8 to 5.1 ns
  before the sampling edge at typ (3.6 ns with the schematic array), 5.7 to 6.0 ns at slow and 3.8 to
  4.0 ns at fast. The 350 fF a branch that the spread tracks took off the bottom plate moved the
  delay by only 0.15 ns, so that load is not its main part, and no run separated the rest (Cs is 9%
  larger as whole units, and the top plates carry the array's coupling). The SFDR stimulus first
  missed by more than the 3 LSB guard, and its codes are now picked for 4.8 ns.
- **Operating points in hold.** Started in hold, the extracted array's floating top plates left the
  operating point unsolved at slow ("timestep too small" before the first time point, NaN on every
  node). The stress bench and then the dc bench and one delta sample of a whole sign-off run (commit
  ``c3bf5da``) stopped there. Extra gmin, gear integration and the KLU solver did not help on a
  scratch copy of the dc deck at slow. The stress bench now starts tracking, so the tops sit on VREF,
  and holds at 50 ns before its first measured tracking start. The converter decks start in hold
  because the controller holds sample low in reset, so ``benches/converter.inc`` shunts every node
  to ground with 1 TOhm (``.option rshunt``), which droops a held top plate by under 1 uV over a
  conversion.
- **Held offset of the SFDR stimulus.** Besides the delay, the held values sat 0.38 to 0.92 LSB below
  the input on average over the nine sampler runs of that sign-off run (the array's common-mode
  conversion and each sample's unit mismatch). With whole-unit weights every level of the record is
  even, so a code can sit 1 LSB from its target, and one fast sample read a residue of 3.27 LSB, over
  the 3 LSB guard. The codes are now picked for 4.8 ns and 0.6 LSB below the input, and the CI run
  of ``bb2dbe1`` reads at most 2.53 LSB (slow), 2.78 LSB (fast) and 2.23 LSB (typ).
- **Long holds in the CDAC bench.** At ff, 85 C, 1.08 V the ``cdac_delta`` post refused every run:
  the full-scale holds drifted 0.010 to 0.013 LSB over the second half of their 100 ns window, a slow
  drift and not settling, and the post's check (0.01 LSB over the second half of a window) took it
  for unsettled reads. The holds are now 60 ns with the input change early in them, and the check is
  unchanged. With the deck of commit ``3a52d30`` the bench meets every row at typ, slow and fast at
  1.08 and 1.32 V, and at ff, 85 C, 1.08 V and ss, -40 C, 1.32 V with 3 mismatch samples each (delta
  32.04 to 32.17 LSB, step error at most 0.087 of its redundancy).

Sampler
-------

- **Dead grounding switch.** An internal net named ``gnd`` is ground to ngspice, so the grounding
  switch never switched. The net is now ``ground``.
- **Grounding switch closed 10 ps after the input switch opened.** The two delay inverters of the
  non-overlap now have L = 0.5 um, which gives 0.2 ns.
- **Held value leads the sampling edge.** The top-plate reset in series with Cs delays tracking, so
  the held value is the input of some time before the sampling edge. With the first comparator that
  was 2.4 to 3.9 ns (3.2 ns at typ), and the stimulus generator of the SFDR bench picked its codes for
  2.85 ns, which kept the residue within about 2.3 LSB at every corner.
- **SFDR refused at slow after the comparator grew.** With the 48u/2u first pair the held value is
  the input of 3.6 to 3.8 ns before the edge at typ, 4.4 to 4.6 ns at slow and 2.7 to 2.9 ns at fast
  (a fit of the held values of the sampler runs of a clean-clone ``.ci/run`` of commit ``abadbed``,
  three mismatch samples a corner; what is left after the fit is 0.05 to 0.45 LSB rms). Since commit
  ``0307084`` the post prints these delays as ``held_delay_a_ns`` and ``held_delay_b_ns``, from the
  phase of the held tone, and names them when it refuses a residue; on the sampler runs of the
  clean-clone CI run of ``5995af9`` it reads 3.6 to 3.8, 4.4 to 4.5 and 2.7 to 2.9 ns. Codes picked
  for 2.85 ns missed the slow input by 1.5 to 1.7 ns, about 2 LSB at the steepest point of the sine,
  so the post read residues of 3.16 to 3.27 LSB at slow and refused every sample under its 3.0 LSB
  guard. Two attempts are recorded: (1) codes for 3.3 ns alone, tried on the unit tests' records
  only, which raised their residue over the guard, dropped; (2) the fix below, which met the row.
  The fix picks each record code as the one of the 2,048 whose nominal level is nearest the input at
  3.6 ns, the middle of the span, and picks the weight conversions' codes to stay within 1.8 LSB of
  the input at every instant from 2.9 to 4.3 ns (1.8 LSB is the smallest target, in steps of 0.05
  LSB, that 24 slots meet over that span; the earlier 1.5 LSB held at one instant only). A
  prediction from the held values and measured weights of the ``abadbed`` runs gave at most 2.3 LSB
  at any corner. ``signoff sim signoff/adc.toml sampler`` with 3 mismatch samples a corner on commit
  ``aec40a2`` then read at most 1.99 LSB at typ, 2.07 LSB at slow and 2.46 LSB at fast, and the SFDR
  is 78.3 to 79.6 dB at typ, 74.4 to 83.6 dB at slow and 83.0 to 85.5 dB at fast (schematic sampler
  and CDAC, extracted comparator). At the two crossings with the longest and the shortest held delay
  without mismatch (4.40 ns at ss, -40 C, 1.32 V, wcs and 3.08 ns at ff, 85 C, 1.08 V, bcs), three
  mismatch samples each (``signoff sim -j 6 benches/crossings.toml sampler --samples 3`` on commit
  ``0307084``) give 75.2 to 79.4 dB with at most 2.18 LSB read. With this stimulus the planted
  weight errors of ``tests/test_sfdr_post.py`` read a residue of 3.10 LSB and were refused, which
  the next item resolves.
- **Heavy weight errors refused.** The post's unit tests plant weight errors of 1.1 LSB on step 1
  and 3.0 LSB summed over the steps, about four times the largest step deviation that the bench has
  measured (0.28 LSB on step 1). They moved the level of one weight conversion's code far enough
  that the post read 3.10 LSB and refused the record under its 3.0 LSB guard. The guard and the
  other checks stay as they are. We tried three changes, each with
  ``python3 -m pytest -q tests/test_sfdr_post.py tests/test_spectrum.py`` and with
  ``signoff sim signoff/adc.toml sampler --corner typ,slow,fast --samples 2 -j 2``:

  1. The weight codes kept within 1.5 LSB of the input over the span of sampling instants, instead
     of 1.8 LSB. That needs 27 conversion slots after the record instead of 11, which adds 16 us to
     the run.
  2. Each step flipped in two slots, with the post leaving out a conversion over the guard as long
     as the others still flip every step, and solving for the weights by least squares. This also
     needs 27 slots.
  3. The input switched from the sine to a flat level for the weight conversions, midway between
     the levels of the two codes, with each step's codes picked for the closest levels. The 11 slots
     stay.

  .. list-table::
     :header-rows: 1

     * - attempt
       - three heavy cases
       - unit tests
       - SFDR typ, slow, fast
       - largest residue typ, slow, fast
       - ngspice run at typ
     * - 1
       - refused at 3.22 LSB
       - 39 passed, 3 xfailed
       - 82.9 to 84.2, 74.0 to 79.8, 84.7 to 89.3 dB
       - 2.01, 2.01, 2.44 LSB
       - 372 to 387 s
     * - 2
       - pass
       - 44 passed
       - 81.7 to 83.9, 76.9 to 84.8, 86.1 to 87.8 dB
       - 2.00, 2.32, 2.44 LSB
       - 443 to 477 s
     * - 3
       - pass, at most 2.88 LSB read
       - 43 passed
       - 83.4 to 84.5, 73.7 to 79.2, 82.4 to 84.4 dB
       - 1.62, 1.88, 2.39 LSB
       - 347 to 349 s

  The first two changes simulate 91.4 us instead of 75.4 us. The run times were taken on a shared
  machine whose load changed between the runs, and the same two typ samples took 357 to 370 s with
  the stimulus before these changes. The third change is kept. The held delay no longer enters the
  weight conversions, so their nominal residue is at most 1.09 LSB, which is half the move of the
  last step flipped alone, and the simulated runs read at most 1.47 LSB in them. The largest
  residues in the third row are from the record. The second change left no conversion out in the
  simulated runs.

  All three changes alter only the weight conversions, and all three raised the SFDR of the two typ
  samples, which gave 79.1 and 79.6 dB before, by 2.6 to 4.9 dB. With the third change Ct/Cs read
  2.74 to 2.81 there, against 2.72 before. We have not traced the cause.
- **Sampling skew between the branches.** Without mismatch both branches hold the input of the same
  instant (skew under 0.01 ps). With mismatch their held delays differ by up to 185 ps (-185 to +127
  ps over the nine CI samples of ``5995af9``, read back with the post of ``0307084``; -181 to +139 ps over the six crossing samples above),
  which the SFDR rows do not see, because each branch is judged alone. In A - B it leaves a term of
  the input's slope, 90 degrees from the input, of about 0.2 LSB peak for the row's 453 kHz sine at
  -1 dBFS. The calibration model must carry it; it is added to the model's pending row.
- **Operating point with floating top plates.** With ``sample`` low at time zero the top plates
  float, and the slow corner stopped at the operating point with "timestep too small". The SFDR
  stimulus now starts in tracking and holds for 200 ns before the first real tracking phase.
- **Sign of the residue.** With ``top_p - top_n = (V_dac - V_in) x Cs/Ct``, the held value is the
  code level minus the residue times Ct/Cs. The comparator input pair and the junctions add about
  0.19 pF a side (Ct/Cs of 2.37 to 2.45 where the capacitors alone give 2.22), so Ct/Cs is measured
  in each run.
- **Capacitor mismatch in the held values.** Code levels built from nominal weights put each
  sample's capacitor mismatch, which calibration removes, into the spectrum. The SFDR bench now
  measures every step weight of both branches in the same run. Eleven conversions after the record
  each hold a flat input and switch the DAC between two codes that differ in one step and the steps
  below it, with both nominal residues within 1.09 LSB. Flipping a large step alone would drive the
  preamplifier hard, and its drains couple back into the top plates through Cgd. The weights are
  scaled to the nominal sum, which also gives Ct/Cs, and the run fails unless the held tone is
  -1 +- 0.1 dBFS.

Device stress
-------------

The bootstrapped gate of the sampler reaches VDD plus the input, 2.21 V at ss, -40 C, 1.32 V with a
110% input, against the kit's 1.6 V limit on every terminal pair of a thin-oxide MOS (VGS, VGD, VGB,
VDS, VDB and VSB in the kit's MOS parameters). The stress bench (``benches/stress.sp``) runs the
converter core with its real load, a 110% input of either sign, two conversions that decide every
step high and then every step low, and three tracking starts. Its post reads every terminal pair of
every sampler device from the saved nodes, and the row ``sampler_stress`` holds the largest one,
exceptions excluded, to 1.6 V at both supply ends of every corner, which covers the crossings
ss, -40 C, 1.32 V and ff, 85 C, 1.08 V.

The first run of the bench, on the sampler of the last landing, read 2.26 V, and the review's four
devices were not the only ones over the limit. Each was mended at its cause:

- **Cascode drain junction.** ``xmoff1`` has its drain on the boosted gate, so its drain-to-bulk was
  2.26 V with the body on VSS. The thick-oxide MOS keeps the same 1.6 V junction limits, so it is now a
  thin-oxide NMOS in an isolated p-well with its body on its source. A trial layout of such a device
  (kit PCells for the isolation box, the NMOS and a p-tap in the box) passed the kit's DRC and the
  sign-off LVS, which extracted the bulk on the source net. The sign-off LVS has no isolbox device, so
  the schematic carries the p-well junction as its capacitance, 50 fF for a 10 um x 8 um box at 0.3 V
  reverse bias from the kit's isolbox model. Its leakage is not simulated. A first cut with the kit's
  isolbox subcircuit in the schematic stopped two of nine SFDR runs with "timestep too small" naming
  that diode. It also had the RC delay of the next item, and which of the two caused those stops was
  not separated.
- **vs below VSS at a tracking start.** The controller returns both DACs to the sampling pattern on
  the edge that starts tracking, and the grounding switch opened at once, so the DAC kick through Cs
  took the floating vs to -0.44 V. Through the switch it pulled the input and the cboot bottom plate
  below VSS, and gp with them (1.69 V on ``xmgpu``). The grounding switch now opens about 1.4 ns
  later (1.8 to 2.2 ns at 1.08 V), through a chain of two long-channel inverters loaded with 10 fF
  each, and it is twice as wide (8 um). A first cut delayed it with a poly RC of about 3 ns into an
  inverter. With it, two of three SFDR runs at slow stopped with "timestep too small", and one of three
  with the variant of the next item. A rerun of one failing sample with the sampler's nodes saved
  stopped at the instant the slow ramp crossed the inverter's threshold. Unloaded long-channel
  inverters kicked their own outputs 0.26 V past the rails with their channel charge (1.58 V on
  ``xmlan``), which the 10 fF loads hold down.
- **cboot bottom plate below VSS.** Released with xmtop's turn-on, the floating pair of plates
  followed the charge drawn by the switch gate and took cb and gp 0.37 V below VSS. The bottom-plate
  ground is now NAND(trk, trkd), which holds cb until the gate is on its way up. A transmission gate
  from vin to cb was tried instead and still left 1.62 V on ``xmgpu``.
- **trkd below VSS.** The falling ground output coupled through the 2 um PMOS of the ground gate into
  the weak trkd node, 0.33 V below VSS (1.65 V on ``xmk2p``). The two PMOS of that gate are swapped,
  so the trkd device sits at the supply end of the stack.

Gate-to-bulk above 1.6 V stands only on a device whose channel is inverted whenever its gate is
boosted, because the oxide then sees the gate-to-channel voltage, which the gate-to-source and
gate-to-drain pairs hold. The post checks that both of those exceed 0.4 V at every instant at which
an excepted gate-to-bulk is over the limit, and counts the pair otherwise. The exceptions, each pair
the largest over the run and over both samplers (``signoff sim signoff/adc.toml stress --corner typ,slow,fast`` on the sampler of
commit ``a27384a``, schematic sampler and CDAC, extracted comparator):

.. list-table::
   :header-rows: 1

   * - device
     - role
     - Vgb
     - Vgs
     - Vgd
     - worst corner
   * - ``xmsw``
     - input switch
     - 2.21 V
     - 1.19 V
     - 1.22 V
     - slow, 1.32 V
   * - ``xmcbin``
     - lifts cb to the input
     - 2.21 V
     - 1.19 V
     - 1.19 V
     - slow, 1.32 V
   * - ``xmgpf``
     - holds gp at the input
     - 2.21 V
     - 1.19 V
     - 1.36 V
     - slow, 1.32 V

Outside the exceptions the largest pair is 1.20 to 1.35 V at 1.08 V and 1.46 to 1.50 V at 1.32 V.
The largest at 1.32 V is the drain-to-source of ``xmchna``, inside the NAND that holds cb, at the
sampling edge. The switch's own gate-to-drain at a tracking start, which the review expected near
1.6 V, is at most 1.22 V, and the cascode's drain-to-bulk is at most 1.35 V.

Whole converter
---------------

- **Transient crawled under gear integration.** With ``method=gear reltol=1e-4`` for every run, the
  whole converter had not simulated 1.4 us after 17 minutes, and the first DC run at typ timed out
  at 40 minutes. The default trapezoidal integration at the default tolerances takes 77 s for the
  first 1.1 us (about 2,400 time points a microsecond), and 118 s with ``reltol=1e-4`` added. The
  configuration now leaves the integration method and tolerances at their defaults.
- **Staggered edges cost far more than devices.** 47 kit buffers switching 1 ns apart took 380 s for
  1.2 us, and the same buffers switching together 5 s for 0.3 us. Every control line of the
  converter leaves the controller on the same clock edge, so the harness keeps them aligned.
- **Time reversal in the Icarus shim.** The first whole-converter run at typ converted all nine
  inputs within 0.2 LSB, but its log held 232 lines ``Error: time reversal ... in Icarus Shim VPI``,
  one after each clock edge, and such a log voids the run. ngspice rejects a step and backs up by up
  to 8.5 ps after the controller's outputs switch, and the shim reports every back-up longer than one
  time unit. The cosimulation wrapper now uses a 100 ps time unit. The controller has no delays of its
  own, and an output still leaves no earlier than the input event that caused it.

- **Clone under a folder with capitals.** ngspice lowers the case of the path in d_cosim's
  ``sim_args``, so a clone under ``/tmp/Clone/`` handed Icarus a path that did not exist. The log
  only warned "mismatched XSPICE/co-simulator input counts: 7/0" and no controller was loaded. The
  project's own runners (the smoke deck and the power bench) now link the object into each run
  folder and name it by a relative path, as signoff does, and fail a run whose log shows that
  warning or an unopened object.

- **Step 1 moved the top-plate common mode by 11 mV at ff, 85 C, 1.08 V (closed by the power cut).** The delta bench
  expects under 1 mV and reads -11.1 mV there (bcs, -10.8 mV with wcs). After step 1 one transistor
  of the first preamp pair carries the whole tail current, so its drain falls by twice the balanced
  load drop while its gate rises by half the step. In a scratch deck of one branch with ideal
  bottom-plate sources and the schematic comparator it kept only 0.03 V of V_DS at that crossing.
  Its channel then reaches the drain, the gate capacitance on the rising plate grows, and the rising
  plate moves less than the falling one. We tried three changes on the circuit of commit
  ``e6545b9``, each with ``signoff sim benches/crossings.toml delta --corner fast_hot_low --samples
  0``, and none is kept:

  .. list-table::
     :header-rows: 1

     * - change
       - common-mode shift
       - step 1 per LSB
       - delta step
     * - none
       - -11.08 mV
       - 0.656 mV
       - 33.03 LSB
     * - 1 pF MIM from each top plate to VSS
       - -6.81 mV
       - 0.498 mV
       - 33.03 LSB
     * - bias resistor doubled, so every tail current is halved
       - -0.51 mV
       - 0.746 mV
       - 33.03 LSB
     * - top plates reset to 0.7 x VREF, reset switches 5 um
       - -0.11 mV
       - 0.724 mV
       - 33.03 LSB

  - The fixed capacitance dilutes the nonlinear share without removing it. 1 pF a side took 39% off
    the shift and 24% off the step at the comparator.
  - Halving the tail currents halves the load drops, so the pair stays in saturation, but the same
    drops set the preamp gain. In the scratch deck the gain fell from 16.0 to 8.1 at the crossing
    and from 21.7 to 10.7 at typ, and the noise estimate rose by about half. It meets the check by
    weakening the comparator.
  - The lower reset level (a divider of ten poly units from VREF with a 1.4 pF MIM capacitor in the
    bias block) puts the conversion common mode at 0.47 to 0.48 V at the crossing and addresses the
    cause. Without mismatch the shift was +0.08, +0.02 and -0.09 mV at typ, slow and fast and within
    0.28 mV at the four crossings, and the comparator rows with the benches at 0.48 V stayed within
    0.01 ns and 2 uV of their figures, with at least 0.28 V of input-pair V_DS. It breaks the sfdr
    row. At 0.7 V of gate drive the PMOS reset switch needs 5 um to stay near its old on-resistance,
    but its spread over the corners grows (1.11, 1.78 and 0.77 kOhm at typ, slow and fast, against
    1.26, 1.43 and 1.03 kOhm at 2 um from VREF). The held value then leads the sampling edge by 3.24,
    5.43 and 2.12 ns, and the SFDR post refuses the records at slow and fast with residues of 3.11 and
    3.12 LSB (``signoff sim signoff/adc.toml sampler --corner typ,slow,fast --samples 0``). To stay
    within 0.3 ns of their old delays, slow would need at least 5.9 um and fast at most 4.3 um (an
    estimate from about 2.7 ns of delay per kOhm in these runs). This change needs a reset switch
    whose on-resistance tracks the old one, for example one with a boosted gate.
  - The bias change of section Bias and power, made for the power target, brought the tails to
    about half their current with the extracted comparator and arrays. The shift is then -0.03 mV
    at ff, 85 C, 1.08 V with bcs and with wcs passives and +0.22 mV at ss, -40 C, 1.32 V
    (``signoff sim benches/crossings.toml delta --corner fast_hot_low_wcs,slow_cold_high --samples
    0`` on commit ``b524796``, and ``--corner fast_hot_low`` on ``7073809``), and -0.03 to +0.24 mV at
    typ, slow and fast with 3 mismatch samples each (CI run of ``db6c664``). The row that listed
    this miss is gone from ``signoff/pending``. The comparator's figures at that current are in that
    section.

Bias and power
--------------

The 1 MS/s power at typ was 159.9 uW (CI run of ``bb2dbe1``), of which the two comparators took
about 93 uW, and the comparator's noise estimate sat at a quarter of its limit. The preamplifier
tails mirror the bias diode, so the bias resistor sets every tail current, and it is not part of
the drawn comparator. We lengthened it. Each line below is a ``signoff sim signoff/adc.toml
comparator comparator_noise --corner typ,slow,fast`` run on the working tree of commit ``cd8d757``
with the resistor changed (comparator power from the comparator bench at typ, delay and noise the
worst over the corners and the crossing rows):

.. list-table::
   :header-rows: 1

   * - bias
     - comparator power, typ
     - delay, worst
     - noise, worst
     - offset sigma, typ (10 samples)
   * - 26 um a segment, before
     - 46.8 uW
     - 2.29 ns
     - 110 uV
     - 0.94 mV
   * - 44 um
     - 32.5 uW
     - 2.38 ns
     - 145 uV
     - not run
   * - 70 um, kept
     - 24.0 uW
     - 2.48 ns
     - 196 uV
     - 1.19 mV
   * - 26 um into three diode units
     - 22.4 uW
     - 2.52 ns
     - 216 uV
     - 1.50 mV (1.25 to 2.08 mV over the corners)

- The load resistors stay, so the preamplifier's bandwidth and its recovery after a full-scale
  decision stay too, and the delay grows by only 0.2 ns. The gain falls with the current, which
  raises the noise and the latch's share of the offset.
- With 62 um, one of the ten offset samples stopped at 4.78 us with "timestep too small" on the node
  between the cut switch and the resistor. 5 fF and 50 fF on that node left the stop where it was.
  100 fF on vbn, a switch a quarter as wide, the switch shorted and 72 um of six segments moved it
  to about 10.9 us, on vbn or on the same node, and 60 um ran that sample through. 70 um ran all ten
  samples, and we kept it. The cause of the stop was not found.
- Three diode units on the old resistor give the same tail current for less length, but the offset
  sigma reached 1.5 mV.
- At the supply ends of slow and fast with 3 mismatch samples (``signoff sim signoff/adc.toml
  comparator comparator_noise --corner fast,slow --at vdd=1.08,1.32 --samples 3`` on commit
  ``db6c664``), the noise estimate is 192 to 200 uV at fast and 1.08 V, and the smallest preamp
  V_DS 0.252 V. The delay bench at 1 mV gave no positive decision in 2 of the 3 samples at fast and
  1 of 3 at slow, at both supply ends, which is what an offset beyond the 1 mV overdrive gives (the
  offsets of those samples were not measured). The delay row is judged on the nominal part, as in
  CI. We did not run the same on the old bias.
- In the clean-clone sign-off run of commit ``db6c664`` one of the ten offset samples at typ
  stopped at 10.0 us with "timestep too small" on the node between the cut switch and the resistor,
  the stop seen with 62 um. The same run folder went through with ``method=gear``, with
  ``trtol=1`` and with ``abstol=1e-10``, and the offset deck now sets the last. In that run one
  SFDR sample at slow also stopped with "timestep too small", on ``vinp`` at 34.5 us, and one
  sample at fast read a residue of 3.07 LSB, over the post's 3.0 LSB guard. The held delays were
  4.61 to 4.71 ns at typ, 5.44 to 5.47 ns at slow and 3.63 to 3.69 ns at fast, 0.15 to 0.3 ns
  shorter than with the old tail current. A sampler run at slow and fast with 3 samples on the
  stimulus moved to 4.6 ns went through at slow and read the same 3.07 LSB at fast, because that
  sample's code did not change. Rebuilt from the held values of those nine runs, 4.5 ns with a held
  offset of -0.8 LSB gives a worst residue of 2.64 LSB, and the stimulus now uses them.
- The offset sigma at 70 um, 1.19 mV, is above the 1.15 mV that the architecture planned for each
  comparator. The common offset of the two branches stays in every code, and the offset difference
  adds to the delta that the tester screens (see the pending row on the top-plate parasitic).
- In a scratch deck of the bias with the twelve tail gates, pd falling after a long power-down gave
  a tail current within 0.04% of its final value 280 ns later at every corner and both supply ends,
  for every resistor above. The wake-up rows of the triggered bench judge the macro itself.
- The power bench with the 70 um resistor gave 111.7 uW at typ (49.3 analog supply, 8.5 reference,
  53.9 logic; ``signoff sim signoff/adc.toml power --corner typ`` on commit ``cd8d757`` with the
  change, 7 minutes on a loaded machine). That bench modelled no clock tree for the controller. With
  the tree that the flow builds, the logic took 76.7 uW (section Power bench).

Model and calibration
---------------------

The model (``bidbranch/model.py``) follows Sections II to IV of "Split-delta background calibration
for SAR ADCs". Each of the 44 capacitors of a branch gets its own draw from the kit's area law for
cap_cmim (1% over the square root of the area in um2): every unit draws apart, so a capacitor of k
units has the unit's 0.87% over the square root of k. A plate's capacitance to the other side's top
is scaled by the same draw. Every step weight, the delta, the input gain and the shift from the
input common mode follow from charge sharing on both top plates, which float together in conversion
and couple to each other. Each step then moves the level by
its weight times the decision, plus a constant where the up and down halves differ. The step moves
settle with the time constant of the largest step (eq. 17, with the settled share). Each decision
gets comparator noise and each comparator an offset, each conversion the kT/C of the top-plate
reset, and A samples 185 ps earlier or later than B. The firmware's loop (``bidbranch/calibration.py``)
runs eqs. 14 to 16 on decisions of +1 and -1, with delta moving by plus mu times epsilon, on every
draw at once.

The ``model`` bench takes its figures from block simulations at the corner, through
``$SIGNOFF_HEADER`` and ``$SIGNOFF_NETLIST``:

.. list-table::
   :header-rows: 1

   * - figure
     - deck
     - typ
     - slow
     - fast
   * - top-plate total, pF (P / N)
     - ``model_capacitance.sp``, .ac of one branch with its comparator
     - 2.593 / 2.592
     - 2.814 / 2.814
     - 2.379 / 2.378
   * - load beyond the listed capacitors, fF
     - same
     - 382
     - 386
     - 387
   * - Cs/Ct
     - same
     - 0.393
     - 0.398
     - 0.386
   * - tau of step 1 with its driver, ps
     - ``model_settling.sp``
     - 85
     - 113
     - 76
   * - comparator noise, uV rms (estimate from .noise)
     - ``comparator_noise.sp``
     - 88
     - 67
     - 109
   * - comparator offset sigma, mV
     - ``model_offset.sp``, 16 mismatch copies at DC
     - 0.64
     - 0.59
     - 0.70

These come from ``signoff sim signoff/adc.toml model`` at each corner on the code of commit
``022ba69`` (schematic CDAC and drivers, extracted comparator). Worst of 100 draws after 200k
conversions on the -1 dBFS sine, the SNDR of 8192 conversions with frozen weights was 63.15 dB at
typ, 63.23 dB at slow and 62.90 dB at fast, against 61.1, 61.4 and 60.5 dB with the nominal
weights. After 50k conversions it was already 63.07, 63.31 and 62.93 dB. Each corner took about 45
s of model time and 70 s of block simulations.

- **The top plates carry 380 fF more than the capacitors.** The architecture counted 50 fF of
  wiring. The rest is the comparator's input pair (four 12 um by 2 um fingers a side) and the reset
  switch, so Cs/Ct is 0.39 and not 0.45, and one LSB is 0.77 mV at the comparator at typ. The weights
  and delta are ratios of the array's own capacitors, so the parasitic changes neither, only the
  input gain and what the comparator sees.
- **The drawn array couples the two tops.** Their TopMetal1 strips run side by side (258 fF in the
  extraction), and every bottom-plate net reaches the other side's top by about 0.01 fF a unit, with
  11 fF from vs_p and 5.5 fF from vs_n. Solving each top on its own put the common-mode shift of the
  array at about +1 LSB, where both tops solved together give -0.3 LSB, and the dc bench's
  model_agreement read 3 LSB at typ. The capacitance deck therefore drives a current into each top
  and 1 V on each plate in turn and records both tops. The bench inverts the 2x2 impedance and
  takes every plate's capacitance to each top from the charge balance on both. The coupling divides
  every move by the same factor, so it changes no weight, delta or shift in LSB, only the size of an
  LSB at the comparator and with it the noise and offset in LSB. The comparator adds about 195 fF
  to the 258 fF of the array.

  The dc bench at slow then stopped at its operating point (timestep too small), which the
  converter decks' 1 TOhm shunts on every node mend (see CDAC array). The CI run of ``bb2dbe1``
  reads 0.5 to 1 LSB of agreement and 1.1 LSB of error at every corner. On commit ``fc02c79`` the
  block simulations gave these figures:

  .. list-table::
     :header-rows: 1

     * - figure
       - typ
       - fast
     * - Ct, pF (P / N)
       - 2.858 / 2.857
       - 2.643 / 2.641
     * - parasitic to ground, fF (P / N)
       - 231 / 228
       - 234 / 231
     * - coupling between the tops, fF
       - 453
       - 455
     * - input gain
       - 0.320
       - 0.311
     * - dc ``model_agreement_lsb``
       - 1
       - 1
     * - dc ``max_error_lsb``
       - 1.1
       - 1.1

  The model bench at typ gave 62.87 dB worst of 100 draws after 200k conversions, 63.09 dB after 50k
  and 60.84 dB with the nominal weights.
- **Offset from DC copies reads low.** The DC balance of the preamp and the latch input pair gives
  0.59 to 0.70 mV sigma, against 0.94 mV from the clocked ramp of the offset bench, because the
  cross-coupled pair and the regeneration are left out. A clocked ramp takes about 75 s a sample, so
  the model bench uses the DC copies. The common offset shifts every code and the difference folds
  into delta, so neither bears on the SNDR: at fast, 1.5 mV of sigma gave 62.81 dB after 50k
  conversions against 62.92 dB at 0.70 mV.
- **The branch skew is typed in.** No block simulation of the model measures when each branch
  samples. The sampler bench's held delays differed by up to 185 ps between the branches over its
  mismatch samples (CI run of commit ``3db3ccf``), so every modelled part gets 185 ps with a random
  sign.
- **A deck's post has no header file.** signoff sets ``SIGNOFF_HEADER`` for the dc bench's post but
  writes the file only for command benches, so the first dc run with the model agreement stopped
  with "Could not find include file". The post now takes the model libraries from the top of the deck
  that signoff ran (``run.sp``, every line before it includes the cells).
- **ngspice notes break echo lines.** The capacitance deck's shares came back with a line cut by a
  gmin-stepping note from stderr. The model decks write their results to a file of their own.

- **Early dip.** The datasheet's convergence curve (``make plots`` on the CI run of ``97ed42c``) shows
  the worst of the 100 draws at 55 to 56 dB after 1k to 5k conversions, below its 60.5 to 61.4 dB
  with the nominal weights, before it rises to 63 dB by 20k. The weights take up part of each part's
  delta error (its comparators' offset difference) while the delta estimate, with a step four times
  smaller, is still moving. The rows judge 50k and 200k conversions, so this stands as a note in the
  datasheet for firmware.

The dc bench runs a model part with no mismatch and no noise on its eight inputs at the same corner.
With the schematic arrays the outputs agreed with the transistors' within 0.54 LSB at typ
(``model_agreement_lsb``), and six of the nine conversions gave the same output to 0.01 LSB. With
the extracted arrays and both top plates solved together they agree within 0.5 to 1 LSB at the three
corners (CI run of ``bb2dbe1``).

The loop keeps three rules that the firmware must keep as well. Each has a model test in
``tests/test_model.py``, and the figures below are from scratch runs of the same cases with the
typical figures of ``Parameters.typical()``:

- An update is skipped where either branch decided the same way twelve times. Calibrating through a
  110% sine, which saturates A, then keeps 63 dB; without the skip the same case fell to 53.0 dB.
- Only records of 1024 conversions whose B codes span at least 512 LSB update the weights. 200k
  conversions on a decision-10 threshold at 200 uV of noise leave the weights untouched; without the
  rule the next sine fell from 62.4 to 53.3 dB.
- After each update every weight and delta are scaled so that the weights of both branches sum to
  their nominal total. At 1 mV of noise and mu = 2^-8 a 486 LSB input then moves under 0.3 LSB over
  150k updates, and over 2 LSB low without the anchor.

Conversion control
------------------

The logic bench (``make logic-bench``) checks the controller against a cycle model and a behavioural
SAR, and also reads its ports as a production tester would. From every cycle of a scan frame and of
the conversion after it, in normal, delta-off and scan mode, it changes EN, TEST, TEST_SCAN or TEST
with TEST_SCAN for 1, 11 or 21 cycles. A run reads about 480 frames and 1,440 conversions during
which a pin changed, and it fails if either count falls below 200. Where the architecture is silent
we chose these rules, which the bench checks:

- A conversion takes its mode from TEST and TEST_SCAN at its sampling edge and keeps it to the end,
  for delta and for scanning alike.
- Once past its sampling edge a conversion always delivers 12 decisions and its data_valid pulse.
  Only reset cuts it short.
- A conversion sampled in scan mode is scanned unless a frame is still running when it ends. A frame
  runs all 24 bits whatever EN, TEST and TEST_SCAN do, and scan_out is low between frames.
- Out of power-down the controller tracks for three cycles and raises data_valid on the 16th edge
  after the one that finds EN and START high.

**START, pd and the clock gates.** START is sampled like EN. At the edge that captures decision 12
the next conversion follows if EN is high and START is high or a kept pulse is pending, so START held
high converts continuously. A START that rises between two such edges is kept in one flip-flop and
served by the next conversion, so several pulses during one conversion ask for one more, and a pulse
on the last cycle starts exactly one. EN alone is read in the three tracking cycles, so EN falling
there cancels the conversion before its sampling edge. pd is the sequence's idle state: high in
reset, falling on the edge that leaves power-down and rising on the edge that raises data_valid when
no conversion follows. The bench checks pd and counts the rising edges of the gated clock and of
cmp_clk every cycle against its cycle model, and reads 146 whole frames with EN falling at every
cycle of a triggered scan conversion and its frame. It also runs START pulses 1 to 40 cycles apart,
back to back on the last cycle, several inside one conversion, START held for 5 and 17 cycles,
random stretches of START, EN and mode, and START and EN toggling in reset.

- The main gate (``clock_gate``, an sg13g2_lgcp_1) is enabled while reset is released and a
  conversion is active or due, a frame still shifts or holds its last bit on scan_out, or
  data_valid or scan_frame is high. Without the scan_out term, scan_out stayed high through the
  idle time after a frame. The rst_n term keeps cmp_clk low in reset, where the reset test drives
  EN and START unknown.
- The comparators take cmp_clk, the main gate's output, so their clock pins are quiet in
  power-down.
- Below the main gate, each DAC step's four lines, the raw data registers and the frame's registers
  take their clock from gates of their own, open only at the edges where they load, shift or clear.
  This took the controller's power at 1 MS/s from 76.5 to 28.5 uW at typ (section Power bench). A
  frame gate left always open cannot be seen at the ports, because the frame's registers keep their
  own hold conditions, so that rule has no mutant. Every other new rule has one in
  ``tests/test_logic.py``.
- The ``active`` flip-flop went, because it always held the inverse of pd. The controller has 111
  flip-flops.
- The flip-flops reset asynchronously while their clock is gated off, so in simulation they need a
  falling edge of rst_n after time 0. The benches assert reset just after time 0.

**Mode read after the sampling edge.** The first controller read TEST and TEST_SCAN at the edge that
starts cycle 1 for delta, and at decision 12 for scanning. A mode change in cycle 0 then reached a
conversion that was already sampled, and the first frame after TEST_SCAN rose could hold a conversion
made with delta forced off. Two flip-flops now take the mode at the sampling edge, which brings the
synthesised controller from 107 to 109 flip-flops. The delta bench is not affected, because its mode
change falls in the middle of a conversion.

Power bench
-----------

- **Synthesised controller stopped with "timestep too small".** Its 107 flip-flops share one clock
  net with no tree. Behind an sg13g2_buf_4, the buffer's inner node stopped the run at random clock
  edges (0.44 to 1.94 us) with the default and the KLU solver, with damped trapezoidal integration
  and with a 1 ns step limit. An sg13g2_buf_16 drives the clock now, and the 2.26 us run completed
  in about 20 minutes at typ.
- **The controller run set the CI time.** signoff starts the power bench late (its row follows dc,
  delta_step and sfdr), and its synthesised-controller run then ended last. That run now covers the
  first conversion only (1.3 us), and the replay check compares that conversion's codes, while the
  converter run still averages and checks two. With the controller taking its mode at the sampling
  edge (109 flip-flops), ``signoff sim signoff/adc.toml power --corner typ`` on the code of commit
  ``97ed42c`` took 200 s for the converter run and 469 s for the controller run, and gave 154.2 uW
  (92.4 analog supply, 7.9 reference, 53.9 logic). The two-conversion window had given 51.5 uW of
  logic on the 107-flip-flop controller. In the clean-clone CI run of ``b2897fb``, on an otherwise
  idle machine, the converter run took 37 s and the controller run 101 s, and the whole CI run took
  585 s.

- **Clock tree in the synthesised netlist.** Yosys gives a netlist with no clock tree, so the
  controller's clock pins hung on one net. With the gated clock, ``flow/synth_spice.py`` copies the
  trees that CTS builds in the flow (one below every gate, 52 sg13g2_buf_1 in all, listed by
  ``flow/final_report.tcl``) into ``build/adc_ctrl_synth.spice``, and refuses a netlist whose gates
  it has no tree for. With the first gated controller and a tree of sg13g2_buf_4 the logic took
  76.7 uW at typ, against 53.9 uW on the netlist without a tree. With the gates below the main one
  and trees of sg13g2_buf_1 it takes 28.5 uW (``signoff sim signoff/adc.toml power --corner typ``
  on commits ``9fcbdc9`` and ``72594f5``, with the bias change; total 134.8 and 86.8 uW). Through the
  routed netlist converted to SPICE the logic took 79.0 and 32.8 uW, because the power bench's
  netlist leaves out the hold and port buffers.
- **Clock buffer counted once.** The bench clock buffer of ``benches/converter.inc`` has its own
  supply, and the power and triggered benches count the clock buffer in their controller runs only.
  The power bench drives the controller's clock with an sg13g2_buf_4, the triggered bench with an
  sg13g2_buf_1, the size that a single gate's clock pin needs.

Controller flow
---------------

The conversion control goes through the stock OpenROAD-flow-scripts flow for ihp-sg13g2, from
``rtl/adc_ctrl.sv`` to a routed and filled layout. ``python3 -m bidbranch.flow`` (``make flow``, and
the ``flow`` bench of ``signoff/adc.toml``) empties ``build/flow``, runs the flow's ``finish``
target on two cores with ``flow/config.mk``, and prints the four figures of the logic rows from the
flow's reports. A failed step, a missing report or a line it cannot read ends the bench with an
error. The flow's own ``make lvs`` is not used, and nothing of the layout is committed.

Synthesis reads the RTL with the ``read_slang`` command built into Yosys. ORFS calls it itself when
``SYNTH_HDL_FRONTEND = slang``, so no plugin is loaded and the stock synthesis script needed no
change.

The settings beyond the platform defaults are these:

- ``CORNERS = slow fast`` with the platform's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty,
  so that repair sees both corners, and ``HOLD_SLACK_MARGIN = 0.1``.
- ``CTS_CLUSTER_SIZE = 8`` and ``CTS_BUF_DISTANCE = 100``, because the kit's Liberty limits every
  fanout to 8, the clock tree's included.
- Clock trees of ``sg13g2_buf_1`` only, with ``-no_insertion_delay -dont_use_dummy_load`` added to
  the flow's CTS arguments. By default CTS delays the main gate's flip-flops to the latency of those
  below the other gates with a chain of buffers that toggles on every edge, and hangs dummy loads on
  the trees. Hold repair covers the skew instead.
- ``flow/pre_cts.tcl`` removes the buffer that the flow puts on the ``cmp_clk`` port, because CTS
  refused to build the gated clock's tree behind it (setup slack fell to 0.30 ns with the gate
  driving 112 flip-flops). ``cmp_clk`` is a generated clock at its port, and the decisions and the
  analog controls are timed from its falling edge.
- ``SKIP_CTS_REPAIR_TIMING = 1`` and ``flow/post_cts.tcl``, which reads the SDC again with the tree
  built (propagated clock) before repair and detailed placement. ``SDC_FILE`` is erased by then, so
  the path comes as ``ADC_CTRL_SDC``.
- Tracks on Metal1 to Metal5 at 0.48 um in x and 0.42 um in y (``flow/tracks.tcl``), and a global
  routing layer adjustment of 0.3 (``flow/fastroute.tcl``).
- Fill with ``sg13g2_fill_1`` and ``sg13g2_fill_2`` only, without the decap cells.
- 35% core utilization and a placement density of 0.60.

The figures are read after detailed routing. ``flow/final_report.tcl`` runs at the end of the flow's
final report, on the layout extracted by OpenRCX with the platform's rules, reads the SDC again and
writes ``report_checks`` for setup and hold at each corner and the constraints as timed. The setup
and hold figures are the worse of the two corners. Note that one extraction serves both corners,
because the platform has one set of rules.

**Constraints.** The clock is 62.5 ns with 0.2 ns of setup and 0.05 ns of hold uncertainty, and
every delay is derated by 0.95 early and 1.05 late. Every input is driven by an ``sg13g2_buf_4``.
The comparators resolve while CLK is low and their SR latches hold the decision past the next rising
edge, so the decisions are timed from the falling edge. The analog controls must settle in the DAC
before the comparators evaluate, so they are also timed against the falling edge.

.. list-table::
   :header-rows: 1

   * - ports
     - edge
     - max
     - min
     - load
   * - ``dec_a``, ``dec_b`` (in)
     - falling, cmp_clk
     - 25.0 ns
     - 0
     -
   * - ``rst_n``, ``en``, ``start``, ``test``, ``test_scan`` (in)
     - rising, clk
     - 25.0 ns
     - 0
     -
   * - ``sample``, ``cmp_en``, ``pd``, ``delta_a``, ``a_hi``, ``a_lo``, ``b_hi``, ``b_lo`` (out)
     - falling, cmp_clk
     - 28.25 ns
     - 0
     - 5 fF
   * - ``data_a``, ``data_b``, ``data_valid``, ``scan_out``, ``scan_frame`` (out)
     - rising, clk
     - 25.0 ns
     - 0
     - 10 fF

A decision may thus arrive 25 ns after CLK falls (the comparator row allows 4 ns at 1 mV, and
smaller inputs take longer), which leaves the controller 6.25 ns. The analog controls must reach
their buffers 3 ns after the rising edge. ``rst_n`` is released on a clock edge by the
microcontroller, so it keeps its recovery and removal checks.

**Results.** From ``signoff sim signoff/adc.toml flow`` on commit ``08ab2fb``, one run of the whole
flow. Five earlier runs of the same settings (on ``f939b26`` and before it) gave the same layout
and figures.

.. list-table::
   :header-rows: 1

   * - figure
     - slow
     - fast
     - printed
   * - setup slack
     - 1.7047 ns
     - 2.3508 ns
     - 1.7047 ns
   * - hold slack
     - 0.3641 ns
     - 0.1205 ns
     - 0.1205 ns
   * - route violations
     -
     -
     - 0
   * - derate
     -
     -
     - 5%

The worst setup path is an analog control output (``a_hi[9]``, 1.10 ns from the rising edge at
slow). The worst hold path runs between two stages of the scan shift register at fast. The layout
holds 565 cells (107 flip-flops, 25 clock buffers) on 10,066 um2, 41% of the core, in a die of about
193 um by 193 um. The run took 3 minutes 39 seconds of wall time on two cores (3 minutes 12 seconds
to 3 minutes 51 seconds in the earlier runs). Detailed routing took 108 to 116 s of it and reached
no violation in its fourth pass.

The controller that takes its mode at the sampling edge has 109 flip-flops. Through the same flow
in the CI runs of commits ``97ed42c`` and ``f73031e`` it gave 1.723 ns of setup and 0.1192 ns of hold
slack, no route violation and the 5% derate, in 342 s and 305 s of wall time beside the other runs.

**Tracks.** With the platform's own tracks and layer adjustment of 0.05 in place of ours (the flow's
``make finish`` with ``MAKE_TRACKS`` and ``FASTROUTE_TCL`` set to the platform's files), and every
other setting the same, the flow took 8 minutes 18 seconds. Pin access in global routing took 145 s
where it takes 19 s, and detailed routing 257 s where it takes 108 to 116 s. That run also ended
with no violation, 1.6983 ns of setup and 0.1236 ns of hold slack.

**With the clock gates.** ``signoff sim signoff/adc.toml flow`` on commit ``72594f5``, the
controller with its gates below the main one, gave 0.7202 ns of setup slack at slow and 2.0736 ns at
fast, 0.36 ns and 0.1185 ns of hold, no route violation and the 5% derate, in 4 minutes 4 seconds.
The worst setup path is the ``b_hi[9]`` output, whose flip-flop's clock passes the main tree, its
step's gate and that gate's own tree. The layout holds 539 cells with 46 hold buffers (19 before the
gates), because the flip-flops below the new gates get their clock later than those on the main
tree. The routed netlist, run without delays through both logic benches, gives no failure.

``signoff sim`` needs ``build/comparator_latch_input.spice``, which every simulation of
``signoff/adc.toml`` includes, and without it the flow bench stopped before it ran. It comes from
``make build``, or alone from ``make build/comparator_latch_input.spice``.

Production tester
-----------------

A production tester reads each part's raw decisions through the test mode, with TEST and TEST_SCAN
high, and runs the same split-delta LMS updates as the firmware (``bidbranch.calibration``) on them.
``make fit DUMP=path`` prints the fitted weights of both branches, delta and the number of updates
applied and skipped. ``make screen DUMP=path`` fits the same way and then passes or fails the part
against the limits below, which it prints next to the figures they judge. With ``OUT=path`` either
target also writes the fitted weights to a JSON file. Nothing is written unless the fit succeeds,
and DUMP and OUT may contain spaces.

``python3 -m bidbranch.tester`` ends with one of three exit codes:

.. list-table::
   :header-rows: 1

   * - exit
     - meaning
   * - 0
     - the fit succeeded, and for ``screen`` the part passed
   * - 1
     - a failed part: a screen limit was missed, or the part is dead (below); the reason is printed
   * - 2
     - a refused input: a garbled, short or swapped dump, or an OUT that can't take the weights, with
       a one-line error on stderr

make reports any non-zero code as its own exit 2 (``Error 1`` or ``Error 2`` in its message), so a
script that bins parts must call the module directly.

**Dump format.** A dump is plain text:

- comment lines starting with ``#``, only before the header; a committed dump's first line names its
  generator, run, corner and commit;
- the header ``format=bidbranch-bits-1 polarity=1-above order=A,B``, which states that a 1 means the
  input was above the DAC level and that branch A comes first;
- one line of exactly 24 characters ``0`` or ``1`` for each conversion, A's 12 decisions and then
  B's, first decision first.

A missing or different header, a short or long line, an empty line, a character other than 0 or 1
and a dump without conversions are refused, with the file and line named.

**Checks before the fit.** OUT is checked before the dump is read. A missing folder, a folder and the
dump itself (under any spelling, through a symbolic link or as a hard link) are refused. The JSON is
written to ``OUT.partial`` and then renamed, and a write that fails removes the partial file.

With nominal weights the mean of X_A - X_B is about +delta in the stated order and about -delta with
the branches swapped. A mean below -16 LSB, halfway between no delta and -32, is refused as swapped
and the figure is printed. A dump of fewer than 30,000 conversions is refused, and so is one in
which fewer than 30,000 conversions updated the weights (the rest being at an end of their range or
in records whose B codes span less than half of full scale).

A dump whose decisions can never update the loop is a dead part, and it fails with its reason
instead of being refused, because the file itself is sound. The reasons are: every decision 1,
every decision 0, every line the same, a branch railed (twelve equal decisions) in every conversion,
and no record of 1024 conversions whose B codes span 512 LSB with both branches inside their range.
The first four are checked ahead of the swapped check, because a branch A railed low gives a mean
X_A - X_B far below -16 LSB.

We set the 30,000-conversion minimum from dumps of typical model parts (``model.Parameters.typical()``,
seeds 11 and 12) converting a -1 dBFS sine, with planted errors of 2 and 8 LSB on step 1 and 0.5 to
1.5 LSB on steps 2 to 7, summing to zero over both branches. The recovered error of every weight (fit
of the planted part minus fit of the same part without errors) was within 0.2 LSB after 6,000 to
15,000 conversions and within 0.1 LSB after 9,000 to 25,000, and then stayed within about 0.06 LSB.
The tests recover 8 LSB errors from 40,000 conversions within 0.1 LSB.

**Screen limits.**

.. list-table::
   :header-rows: 1

   * - figure
     - limit
     - reason
   * - fitted delta
     - 24 to 40 LSB
     - the delta step is 32 LSB within 2 LSB in test mode, and the fit adds the offset difference of
       the two comparators, 6.2 LSB at 3 sigma for the 0.94 mV of the offset bench at typ and 0.64 mV
       per LSB at the comparator with the extracted arrays (5.2 LSB at the 0.77 mV of the schematic
       arrays), so with the capacitor's 2 LSB a part at 3 sigma reaches the window's edges
   * - redundancy of steps 1 to 10 of each branch, from its fitted weights: every later step plus
       0.5 LSB, less the step
     - at least minus its fit error
     - a step larger than what follows it leaves a gap in the search that no digital weight can close
   * - predicted SNDR
     - at least 56 dB
     - the calibrated SNDR of the specification

**Redundancy and fit error.** Only a gap matters, so the screen judges the redundancy left by the
fitted steps and not the deviation of each weight from nominal. A low step adds to its own redundancy
and takes from that of the steps before it. A high step 1 is partly hidden by the gain anchor, which
scales every weight to hold their sum. Step 11 is the final step, whose shortfall is the
quantization, and it is not judged. The redundancy of the nominal weights is 32.5, 16.5, 16.5, 8.5,
4.5, 2.5, 2.5, 0.5, 0.5 and 0.5 LSB for steps 1 to 10, now that every capacitor is a whole number of
units (35.85 to 0.50 LSB with the earlier perimeter-weighted sizes).

The fit error of each redundancy is the sum of two terms:

- the wander, three times the rms of that redundancy over the weights after every record in the
  last half of the updates;
- the pull, twice the shortfall of the last decision's fitted weight below its nominal (half of
  step 11).

Decision noise pulls the fitted weights of step 11 and of the last decision below the analog ones,
and every judged redundancy holds step 11 once, so the fitted redundancies read low. On ten typical
model parts (seeds 20 to 29) step 11 was pulled 0.28 to 0.32 LSB and the last decision 0.23 to
0.26 LSB. On two parts at 400 uV of comparator noise the ratio rose to 1.9, which sets the factor of
two. The pull assumes that step 11 itself is near nominal, as it is under the kit's area law (about
0.01 LSB sigma). The wander stayed below 0.06 LSB rms on the model parts below without a gap, and it
grows to 0.2 to 0.6 LSB rms while the loop still converges from a large planted step or hunts across
a gap.

A part fails when a redundancy is below zero by more than its fit error, and a smaller gap is left to
the SNDR figure. The screen prints the redundancy and fit error of every judged step in both
branches, the wander and pull of each branch, and the step with the least redundancy over its error.

The tests run these cases on the typical model part of seed 11 (40,000 conversions), planted on A:

.. list-table::
   :header-rows: 1

   * - planted on A
     - fitted step minus nominal
     - least redundancy (fit error)
     - predicted SNDR
     - screen
   * - nothing
     -
     - step 9, +0.23 LSB (0.54)
     - 60.04 dB
     - pass
   * - step 8, -0.78 LSB
     - -0.80 LSB
     - step 9, +0.18 LSB (0.53); step 7 keeps 1.58 LSB
     - 60.15 dB
     - pass
   * - step 2, +24 LSB
     - +20.37 LSB
     - step 2, -4.41 LSB (0.17)
     - 57.40 dB
     - fail
   * - step 1, +40 LSB
     - +29.57 LSB
     - step 1, -3.84 LSB (0.68)
     - 59.52 dB
     - fail
   * - step 1, -40 LSB
     - -31.41 LSB
     - step 9, +0.18 LSB (0.54); step 1 has 77.8 LSB
     - 59.82 dB
     - pass

The first screen held each step's deviation to the planned redundancy in both directions. It failed
the part with step 8 low and passed the one with step 1 high, which is inside its 32.5 LSB after the
anchor. A step 1 that is 40 LSB low leaves no gap, because the later steps are untouched, but it
narrows the range of the branch (every step plus 0.5 LSB) from 581.9 to about 542 LSB. The screen
does not judge the range.

A further run drew a unit mismatch of 0.3 LSB (0.3 LSB sigma times the square root of the units of
each step) on both branches of 30 typical model parts (seeds 200 to 229, a script that is not
committed). 18 parts failed, each on a gap of 0.26 to 1.36 LSB in its drawn weights, found at step
6, 8 or 9, while their predicted SNDR was 57.5 to 60.8 dB. Eight parts with drawn gaps of up to
0.53 LSB passed within the fit error, and no part without a drawn gap failed.

**Predicted SNDR.** It is that of a -1 dBFS coherent sine (8,192 conversions, 1,021 cycles) converted
by an ideal search whose analog weights and delta are the fitted ones, with Gaussian noise of the
post-fit rms of epsilon added to every decision, and reconstructed with the fitted weights. That
epsilon also carries the quantization of both branches, so the figure errs low against y, the output
before rounding to the 10-bit code. The clean model part above has an epsilon of 0.44 LSB rms.

**Model-part dumps.** ``make model-dump OUT=path`` (``python3 -m bidbranch.model_dump``) writes a
dump of a typical model part converting a -1 dBFS sine for 40,000 conversions, so that ``make fit``
and ``make screen`` can be tried without a tester. ``SEED=n`` (default 1) draws the part and its
planted weight errors, which fall on steps 1 to 7 of both branches, each within a quarter of the
step's nominal redundancy. Even at their bounds together they leave at least 1.5 LSB of redundancy on
every step. ``GAP=step`` plants on A's step its nominal redundancy plus 2 LSB. The comment lines name
the generator, seed and planted errors. A dump is about 1 MB and none is committed. Seeds 1, 2 and 3
screened at 60.19, 60.17 and 59.77 dB, and seed 1 with ``GAP=5`` failed at -2.60 LSB on step 5 with
a predicted 56.94 dB.

**Scan dump from transistors.** ``benches/scan_dump.sp`` runs the whole converter with the RTL
controller at typ, with TEST and TEST_SCAN high, for 6.75 us. That holds six conversions and the
frames of the first, third and fifth. Each input level sits at least 0.35 LSB from every nominal
decision level of either branch and changes 12.5 ns after ``sample`` rises. The post
(``bidbranch.scan_dump``) reads scan_out and scan_frame late in each clock cycle, matches each frame
to the conversion sampled before it and writes ``tests/cases/scan_dump_typ.txt``, with data_a and
data_b of the same conversions as comment lines. ``make scan-dump`` reruns it outside CI
(``benches/scan_dump.toml``), and the run took 8.5 minutes on one thread. On the merge commit
``47109ca`` every frame equals data_a and data_b:

.. list-table::
   :header-rows: 1

   * - input
     - output, nominal weights
     - X_A - X_B
   * - -409.90 LSB
     - -409.87 LSB
     - 32.50 LSB
   * - -123.00 LSB
     - -123.03 LSB
     - 32.50 LSB
   * - 185.00 LSB
     - 185.04 LSB
     - 32.60 LSB

The tests check the polarity and branch order of these real bits: the output with nominal weights
lands on the input, and the mean of X_A - X_B is +32.5 LSB, so the dump is not taken as swapped.
Three conversions are far below the 30,000 that the fit needs, so ``make fit`` and ``make screen``
refuse this dump for too few conversions. A transistor run long enough to fit is out of reach
(about 1.2 minutes a conversion), so the fit and screen are shown on model dumps only.
