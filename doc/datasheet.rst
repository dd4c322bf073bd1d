bidbranch-adc datasheet
=======================

bidbranch-adc is a 10-bit, 1 MS/s differential SAR ADC hard macro for the general-purpose ADC of a
microcontroller, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Two half-size capacitor
branches, A and B, convert each sample at the same time, each with its own comparator. A delta
capacitor adds 32 LSB to branch A, so the two branches always take different decision paths. The
macro delivers the 12 raw decisions of each branch. Firmware turns them into a calibrated code and
keeps every weight calibrated in the background by split-delta LMS on the difference of the two
branches ("Split-delta background calibration for SAR ADCs", Section III).

Full scale is 2 Vpp differential from the 1.0 V reference VREF, so 1 LSB is 1.953 mV. Each branch
has eleven sub-binary steps (272, 144, 72, 40, 22, 12, 6, 4, 2, 1 and 1 LSB) and twelve decisions,
which gives a range of 576.5 LSB either side and redundancy at every step.

Every figure in this datasheet names its run (listed under Runs, with the command, the commit and
the corners) and its source: the numpy model, the transistors, or the OpenROAD flow. "Transistors"
means the schematic netlists with the comparator and both CDAC arrays extracted from their layouts
(capacitance only), as the ``cells.spice`` of every run folder states ("comparator, extracted by
Magic", "cdac, extracted by Magic"), and the RTL controller in d_cosim. The corners are typ (tt,
1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs passives), all
with VREF at 1.0 V.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 8 70

   * - pin
     - dir
     - function
   * - VINP, VINN
     - in
     - differential input, 0.5 V common mode, sampled by bootstrapped switches (see Input drive)
   * - VREF
     - in
     - 1.0 V reference, sets full scale and supplies the DAC drivers and the comparator bias
   * - VDD, VSS
     - supply
     - 1.2 V (1.08 to 1.32 V) and ground
   * - CLK
     - in
     - 16 MHz, 16 cycles per conversion
   * - RST_N
     - in
     - asynchronous reset, active low
   * - EN
     - in
     - enables conversions; low, the macro completes its running conversion and powers down
   * - START
     - in
     - with EN high, held high converts continuously and a one-cycle pulse converts once (see Modes)
   * - TEST, TEST_SCAN
     - in
     - test mode, see below
   * - data_a[11:0], data_b[11:0]
     - out
     - raw decisions of the last conversion, decision 1 in bit 11; a 1 means the input was above the
       DAC level at that step
   * - data_valid
     - out
     - high for one cycle when data_a and data_b change
   * - scan_out, scan_frame
     - out
     - raw bits shifted out in scan mode, scan_frame high with the first bit
   * - pd
     - out
     - high while the macro is powered down: the comparator bias is off and the controller's clock
       is gated

Conversion frame
----------------

A conversion takes 16 clock cycles. The DAC moves on the rising edge of CLK and settles while CLK is
high, and the comparators decide while CLK is low.

.. list-table::
   :header-rows: 1
   :widths: 20 80

   * - cycle
     - what happens
   * - 0
     - sampling edge: the top plates are released on the rising edge, the input switches open about
       0.3 ns later; TEST and TEST_SCAN are taken for this conversion
   * - 1
     - delta switches in branch A (unless forced off); decision 1
   * - 2 to 12
     - each rising edge captures the previous decision and switches its step; decisions 2 to 12
   * - 13
     - decision 12 is captured; data_a, data_b and data_valid change on this edge; tracking starts
   * - 13 to 15
     - tracking, 187.5 ns

Out of power-down the controller tracks for three cycles before its first sampling edge, so
data_valid rises on the 16th rising edge after the one that finds EN and START high. A conversion
past its sampling edge always completes. While the macro is powered down the input switches stay
open.

Modes
-----

EN enables the macro and START asks for conversions. Both are sampled on the rising edge of CLK.
The next conversion is decided at the edge that captures decision 12, where it follows at once if
START is high or a START pulse has arrived since the previous decision, and EN is high.

.. list-table::
   :header-rows: 1
   :widths: 16 8 12 64

   * - mode
     - EN
     - START
     - what the macro does
   * - power-down
     - 0
     - x
     - no conversion, pd high: the bias resistor is cut and vbn pulled to VSS, which turns every
       preamplifier tail off, and the controller's clock is gated off
   * - armed
     - 1
     - 0
     - as power-down, until START rises
   * - triggered
     - 1
     - pulses
     - one conversion for each one-cycle pulse, back in power-down after its data_valid. A pulse
       that arrives during a conversion is kept, and the next conversion follows that one back to
       back. Several pulses during one conversion ask for one more conversion
   * - continuous
     - 1
     - 1
     - a conversion every 16 cycles, 1 MS/s
   * - test
     - 1
     - 1 or pulses
     - as continuous or triggered, with TEST and TEST_SCAN taken at each sampling edge (see Test
       mode)

pd falls on the edge that leaves power-down and rises on the edge that raises data_valid when no
conversion follows. The controller keeps its clock running while a conversion is active or due,
while a scan frame is still shifting, and while data_valid or scan_frame is high, so a frame always
runs all 24 bits and data_valid always lasts one cycle. EN alone does not start the clock, because
EN alone starts nothing. The comparators take the controller's gated clock, so nothing in the macro
toggles while it is powered down. EN falling during the three tracking cycles cancels the
conversion before its sampling edge, and EN low at the decision edge drops a kept START pulse.

Integration
-----------

Clock and digital interface
~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every digital pin belongs to the CLK domain. The controller (``rtl/adc_ctrl.sv``) registers EN,
START, TEST and TEST_SCAN on the rising edge of its clock, which CLK gives through the kit's clock
gate sg13g2_lgcp_1, and drives every output from a register clocked on that edge. RST_N clears the controller at once when it falls, and it must be released synchronously to
CLK, because the flow times its release with recovery and removal checks. The budgets below are
those of ``flow/adc_ctrl.sdc``, against which the stock OpenROAD flow closes the routed controller
with 0.720 ns of setup slack and 0.119 ns of hold slack at its slow and fast corners with 5% derate
(sign-off run of commit ``db6c664``).

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - item
     - requirement or figure
   * - CLK
     - 16 MHz (62.5 ns) with a 50% duty cycle, the only frequency and duty cycle characterised;
       0.2 ns of setup and 0.05 ns of hold uncertainty are budgeted
   * - high half of CLK
     - holds the controller's clock-to-output to the DAC controls (3 ns budgeted) and the settling of
       the largest DAC step (time constant 141 ps at typ, 182 ps at slow and 132 ps at fast, model
       bench of run CI, transistors), so a few nanoseconds suffice
   * - low half of CLK
     - holds the comparator decision (1.05 to 2.29 ns at 1 mV over the corners, extracted comparator,
       run CI; smaller inputs take longer) and the controller's setup to the next rising edge. The SDC
       lets a decision arrive up to 25 ns after the falling edge, which leaves the controller 6.25 ns
   * - EN, START, TEST, TEST_SCAN, RST_N release
     - launched from the rising edge of CLK, arriving at most 25 ns (40% of the period) after it and
       no earlier than that edge's hold (minimum input delay 0)
   * - RST_N assertion
     - asynchronous, at any time
   * - data_a, data_b, data_valid, scan_out, scan_frame
     - change after the rising edge of CLK and are valid within 37.3 ns of it (the period less the
       25 ns, 40% of it, left for the microcontroller's wiring and setup, and less 0.2 ns of
       uncertainty), so the microcontroller captures them on the next rising edge. The minimum
       output delay is 0, so they hold until after that capture edge. Every path of the routed
       controller, the data outputs included, has at least 0.720 ns of setup and 0.119 ns of hold
       slack against these budgets
   * - output load
     - 10 fF on each data output, as in the SDC

Input drive
~~~~~~~~~~~

Each input pin connects, while tracking, to the sampling capacitors Cs of both branches through its
bootstrapped switch. At a tracking start the Cs bottom plates come from VSS, so each pin takes a
charge step from its source, and it must settle again before the sampling edge 187.5 ns later.

.. list-table::
   :header-rows: 1
   :widths: 34 22 44

   * - item
     - figure
     - source
   * - input range of each pin
     - 0 to VREF
     - design (full scale 2 Vpp differential)
   * - input common mode
     - VREF/2 (0.5 V)
     - design
   * - common-mode tolerance, DC error at VREF/2 -50 mV and +50 mV
     - 1.1 and 1.1 LSB (1.1 LSB at VREF/2)
     - transistors, runs C1 and D1, typ only; a wider common mode is not characterised
   * - sampled capacitance per pin, tracking
     - 3.14 to 3.20 pF at typ, 3.00 to 3.08 pF at fast
     - transistors, run I1: charge of a 50 mV step late in tracking; the two extracted arrays hold
       2.22 pF of Cs (512 units a branch) and about 0.52 pF of bottom-plate wiring
   * - source resistance characterised
     - 100 Ohm per pin
     - every converter bench
   * - kick at a tracking start, VINP at 95% of full scale (0.973 V)
     - 0.380 V at typ (to 0.593 V), 0.468 V at fast (to 0.505 V)
     - transistors, run I1
   * - kick on VINN at the same input (0.027 V)
     - 1.6 mV at typ, 4.7 mV at fast
     - transistors, run I1
   * - charge drawn from the source per conversion, VINP at 0.973 V
     - 2.41 pC at typ, 2.38 pC at fast (2.41 uA average at 1 MS/s)
     - transistors, run I1
   * - settling needed
     - each pin back within 0.24 mV of its source before the sampling edge, 187.5 ns after the
       tracking start, so that the differential error stays within a quarter LSB
     - design
   * - settling through 100 Ohm
     - within 0.24 mV after 16.4 ns at typ and 13.7 ns at fast from the tracking start; within 0.02 mV
       at typ and 0.14 mV at fast at the sampling edge
     - transistors, run I1
   * - pin current while tracking, 60 to 120 ns after the tracking start
     - 26 to 92 nA at typ, 67 to 114 nA at fast, falling with time (magnitudes; VINN gives current
       back at fast)
     - transistors, run I1
   * - pin current while holding, VINP at 0.97 V and VINN at 0.03 V
     - 0.9 and 0.15 nA at typ, 54 and 9 nA at fast
     - transistors, run I1

With the common mode 50 mV high, the dc inputs at the ends of the range put a pin at up to 1.024 V,
24 mV above VREF, and they still convert within 1.1 LSB, as at VREF/2.

No source above 100 Ohm was run, and two estimates from the figures above bound one. A resistive
source R with the 3.2 pF of a pin settles a 0.47 V kick to 0.24 mV in about 7.6 R times 3.2 pF,
which fits the tracking time up to about 7.7 kOhm. The pin's tracking current of up to 114 nA at fast
drops R times that current across the source, which keeps the error within 0.24 mV only up to about
2.1 kOhm. A driver with its own hold capacitor on the pin takes the charge step from that capacitor
instead.

Reference
~~~~~~~~~

VREF sets full scale, supplies the DAC drivers and feeds the comparator bias resistor. Its current
has a static part, the bias and leakage that also flow while idle, and the DAC switching charge of
each conversion. The figures come from the average VREF current of the power bench over two
conversions (run CI at typ, runs P2 and P3) and from the idle run (I1).

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - figure
     - typ
     - slow
     - fast
     - source
   * - VREF charge per conversion, average current over 1 us
     - 11.68 pC
     - 11.08 pC
     - 12.42 pC
     - transistors, CI, P2, P3
   * - static VREF current, EN low
     - 5.49 uA
     -
     - 6.44 uA
     - transistors, I1
   * - switching charge per conversion (difference of the two)
     - 6.19 pC
     -
     - 5.98 pC
     - transistors, CI, P3, I1

The DC bench at typ was also run with VREF fed through a series resistor and 2 nH, as a bond wire
and a weak reference would feed it. The DC error below is the largest of the eight inputs with
nominal weights, as in the DC rows.

.. list-table::
   :header-rows: 1
   :widths: 40 20 40

   * - VREF source
     - DC error
     - source
   * - ideal (1 mOhm and 1 pH)
     - 1.1 LSB
     - transistors, CI and D1
   * - 10 Ohm and 2 nH
     - 1.1 LSB
     - transistors, V1
   * - 30 Ohm and 2 nH
     - 1.1 LSB
     - transistors, V2
   * - 100 Ohm and 2 nH
     - 1.2 LSB
     - transistors, V3
   * - 300 Ohm and 2 nH
     - 1.2 LSB
     - transistors, V4
   * - 1 kOhm and 2 nH
     - 3.2 LSB
     - transistors, V5

We give 100 Ohm as the limit of the VREF source impedance. It adds 0.1 LSB at typ (-1.2 LSB at
-485 LSB), and 300 Ohm reads the same largest error. At 1 kOhm the error is mostly a gain error of
about +0.5% (-3.2 LSB at -485 LSB, +1.9 LSB at +485 LSB), where the model no longer agrees with the
transistors within 2 LSB. The runs are at typ only and with a
resistive source. A decoupled reference should stay within this impedance from 1 MHz, the conversion
rate, up to the 16 MHz clock.

Supply and idle current
~~~~~~~~~~~~~~~~~~~~~~~

While the macro is powered down, the bias resistor is cut, vbn is at VSS, the controller's clock is
gated and the comparators' clock is low. With CLK running, only the clock gate's clock pin and the
clock buffer that drives it toggle. The triggered bench of ``signoff/adc.toml`` converts once on a
START pulse from a long power-down and then idles with CLK at 16 MHz. It averages the idle current
over 8 whole clock cycles from 4 cycles after pd rises, from a converter run with the RTL controller
in d_cosim and a run of the synthesised controller on the kit's transistors with the decisions
replayed, never from an operating point. The controller's run includes the clock buffer, an
sg13g2_buf_1 that drives the gate's clock pin. Wake-up is judged on a replica of one preamplifier
tail unit whose gate follows vbn, against a second replica fed from a copy of the bias that never
powers down, 1 ns before decision 1's latch fires.

.. list-table::
   :header-rows: 1
   :widths: 40 12 12 12 24

   * - figure (run CI)
     - typ
     - slow
     - fast
     - limit (project row)
   * - idle current, VDD and VREF together, CLK running
     - 0.54 uA
     - 0.42 uA
     - 4.94 uA
     - at most 2 uA at typ (``idle_current``); fast is the leakage figure
   * - energy of one triggered conversion above idle
     - 90.3 pJ
     - 71.5 pJ
     - 115.9 pJ
     -
   * - power at 100 kS/s (energy x rate + idle power)
     - 9.68 uW
     - 7.60 uW
     - 18.1 uW
     - at most 25 uW at typ (``power_100k``)
   * - tail current at decision 1 after wake-up, against the settled bias
     - 0.019%
     - 0.024%
     - 0.009%
     - within 5% at every corner (``wake_tail_error``)
   * - error of the first conversion after wake-up (61.2 LSB input, nominal weights)
     - 0.70 LSB
     - 0.70 LSB
     - 0.70 LSB
     - 3 LSB at typ, 6 LSB (``wake_dc_typical``, ``wake_dc_corners``)

Power in triggered mode is the energy of a conversion times the rate plus the idle power, up to
1 MS/s, where START held high gives the power row (curve ``power_rate.png``). At typ the idle
current splits into 0.51 uA for the controller with its clock buffer, 0.03 uA for the converter and
1 nA from VREF, and 4.14, 0.75 and 0.05 uA at fast, where most of it is the synthesised
controller's leakage. A triggered conversion takes 48.1 pJ of analog supply, 15.2 pJ from VREF and
27.1 pJ of logic at typ.

**Wake-up.** pd falls on the edge that takes START and decision 1 comes 281 ns later, when the tail
current is already within 0.03% of its settled value at every corner, so a conversion from
power-down needs no wake-up time of its own: data_valid rises 16 cycles (1 us) after the edge that
takes START, as in continuous conversion.

Test mode
---------

TEST and TEST_SCAN are read at each sampling edge and hold for that conversion.

.. list-table::
   :header-rows: 1
   :widths: 12 14 74

   * - TEST
     - TEST_SCAN
     - mode
   * - 0
     - x
     - normal conversion, delta on
   * - 1
     - 0
     - delta forced off in A (used to measure delta: A's code with delta on minus off)
   * - 1
     - 1
     - delta on, raw bits shifted out on scan_out

In scan mode a frame starts on the edge that raises data_valid: scan_frame is high for that one
cycle and scan_out carries A's decision 1. The next 23 rising edges shift out A's decisions 2 to 12
and then B's decisions 1 to 12. scan_out changes on rising edges, so a tester samples it on falling
edges. A frame lasts 24 cycles, longer than a conversion, so every second conversion is scanned. A
frame always runs all 24 bits whatever EN, TEST and TEST_SCAN do, and scan_out is low between
frames.

Behavioural view
----------------

``rtl/bidbranch_adc.sv`` is a SystemVerilog model of the macro for SoC simulation. It instantiates
the RTL controller ``rtl/adc_ctrl.sv`` itself and replaces the analog core by ideal comparators on
the nominal weights and delta (``rtl/bidbranch_adc_weights.svh``, written by ``make view-weights``
from ``bidbranch/nominal_weights.json``). The DAC level of each decision follows from the
controller's own step lines, so the view's raw bits, data_valid, scan frames, pd and modes are the
controller's.

.. list-table::
   :header-rows: 1
   :widths: 30 70

   * - port or parameter
     - meaning
   * - VINP, VINN, VREF
     - ``real`` inputs in volts. The differential input is held at the sampling edge, with full
       scale 2 VREF over 1024 LSB
   * - CLK, RST_N, EN, START, TEST, TEST_SCAN
     - as the macro's pins
   * - DATA_A, DATA_B, DATA_VALID, SCAN_OUT, SCAN_FRAME, PD
     - as the macro's pins
   * - OFFSET_A_LSB, OFFSET_B_LSB
     - input-referred offset of each branch, default -0.65 LSB, within -0.70 to -0.61 LSB, the common offsets
       with which the transistor run at typ takes every decision of the dc bench
   * - NOISE_LSB
     - rms noise of each decision, default 0.24 LSB, the comparator's noise estimate at typ (153 uV at 0.649 mV per LSB)
   * - SEED
     - seed of the noise, default 1

A decision is unknown while pd is high, when VREF is not positive, or when a step line is unknown.
The view runs in Icarus Verilog with ``-g2012`` and the kit's cell models for the controller's clock
gate (``python3 -m bidbranch.logic_bench kit`` writes Icarus-ready copies to ``build/kit``). The
controller's flip-flops run on the gated clock, which stays low in reset, so they reset on the
falling edge of RST_N alone, and a testbench must give RST_N a falling edge after time 0.

``tests/test_behavioural_view.py`` feeds the view the dc bench's inputs and compares its raw
decisions with those of the transistor run at typ (``tests/cases/dc_decisions_typ.txt``, written by
``make dc-decisions``), bit for bit up to the first decision of each conversion that lies within
0.54 LSB of its threshold, with the stated offset added to the input. 170 of the 216
decisions are compared, and all agree. A copy of the view with one weight wrong or the branches
swapped fails the comparison.

Calibration loop for firmware
-----------------------------

Decisions are taken as b = +1 for a raw 1 and b = -1 for a raw 0. With digital weights W_A and W_B
(twelve each, the last one for decision 12) and the delta estimate D:

- X_A = sum of W_A,i b_A,i and X_B = sum of W_B,i b_B,i
- output = (X_A - D + X_B) / 2, in LSB
- epsilon = X_A - X_B - D

Each update, in this order:

- W_A,i = W_A,i - mu_w epsilon b_A,i
- W_B,i = W_B,i + mu_w epsilon b_B,i
- D = D + mu_D epsilon (note the sign: eq. 16 of "Split-delta background calibration for SAR ADCs"
  as printed moves D away from the error)
- every W_A,i, W_B,i and D are multiplied by G / (sum of W_A + sum of W_B), where G is that sum for
  the nominal weights. Without this anchor all weights drift slowly toward zero, because a smaller
  gain also shrinks epsilon's noise.

with mu_w = 2^-10 and mu_D = 2^-12. Two rules keep the loop right on real inputs:

- **Skip** a conversion in which either branch decided the same way twelve times: that branch is at
  an end of its range (beyond about 106% of full scale A saturates) and would drag every weight.
- **Records.** Buffer 1024 conversions, and update from them only if B's codes in the record span at
  least 512 LSB (half of full scale). A steady or slow input keeps the weights as they are, because
  the same few decisions toggle on it and the loop would learn a false step.

The weights start from ``bidbranch/nominal_weights.json``, which ``python3 -m bidbranch.weights``
generates from the capacitor sizes of ``cells/cdac.spice``. On a busy input the loop settles within
about 20k conversions (see the curve below). Note that in the first 1k to 5k conversions the weights
take up part of the delta error before the slower delta estimate has converged, so the worst of the
modelled parts dips to about 55 dB before it rises to 63 dB. Firmware that needs full accuracy at
once can keep the nominal weights for its output until 20k conversions have been calibrated. The
common comparator offset, (os_A + os_B)/2, stays in every output, and the loop folds os_A - os_B
into D.

**Output code.** The output y = (X_A - D + X_B)/2 is in LSB of the input, 0 at a differential input
of 0 V. The 10-bit code is floor(y + 512), clamped to 0 and 1023. Code k thus holds outputs from
k - 512 to just below k - 511 LSB, code 512 starts at 0 LSB, and every ideal transition lies on an
integer LSB from -511 to +511. An output below -512 LSB reads 0 and one of +512 LSB or more reads
1023. The code is offset binary, and inverting its top bit gives two's complement. The INL, DNL,
offset and gain error rows below are taken on this code. The SNDR figures of this datasheet and the
screen's predicted SNDR are those of y before rounding. The 10-bit code adds its quantization noise,
so its SNDR is lower.

**Fixed-point widths.** The loop runs in fixed point with the weights, D and every update rounded to
F fractional bits of an LSB after each step, round to nearest. Epsilon and the branch codes are sums
of such numbers, so they need no further rounding. At typ, over the 100 model draws with 200k
conversions of calibration, the worst-draw SNDR of y was 62.973 dB in floating point, 62.947 dB
with 12 fractional bits, 62.662 dB with 11 and 60.22 dB with 10 (run M4, model). 12 bits is the
smallest width within 0.1 dB of the float loop, and every width from 12 to 22 bits met it. With the
sign included, the registers need these integer bits, from the largest magnitude that a calibrated
draw holds:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - register
     - largest
     - integer bits with sign
     - word with F = 12
   * - a weight W_A,i or W_B,i
     - 272.4 LSB
     - 10
     - 22 bits
   * - D
     - 36.9 LSB
     - 7
     - 19 bits
   * - a branch code X_A or X_B (at most the sum of its weights)
     - 576.9 LSB
     - 11
     - 23 bits
   * - X_A + X_B - D and epsilon (at most twice a branch code plus D)
     - 1190.8 LSB
     - 12
     - 24 bits

Note that with 12 fractional bits a weight moves only when mu_w times epsilon is at least half a
step of 2^-12, that is for an epsilon of 0.125 LSB or more in magnitude, and D only from 0.5 LSB
on. With 10 bits D would need 2 LSB of epsilon, against the post-fit epsilon of about 0.40 LSB rms
of a typical part.

Production test
---------------

A tester sets TEST and TEST_SCAN high, applies a busy input (a -1 dBFS sine serves), and records the
frames on scan_out into a dump, one part per dump. ``make fit DUMP=path`` runs the loop above over
the dump and prints both branches' weights, delta, the updates applied and skipped and the rms of
epsilon after the fit. ``make screen DUMP=path`` fits the same way and then passes or fails the part
against the limits below, printed next to their figures. With ``OUT=path`` either target also writes
the fitted weights to a JSON file. DUMP and OUT may contain spaces.

**Dump.** A dump is plain text:

- comment lines starting with ``#``, only before the header, which may name the part and the test run;
- the header ``format=bidbranch-bits-1 polarity=1-above order=A,B``;
- one line of exactly 24 characters ``0`` or ``1`` for each frame, A's 12 decisions and then B's,
  first decision first.

.. code-block:: text

   # comment lines before the header may name the part and the test run
   format=bidbranch-bits-1 polarity=1-above order=A,B
   000101110010000100011010
   ...

A dump needs at least 30,000 frames, and 30,000 of them must update the loop (the others being at an
end of their range or in records whose B codes span less than half of full scale).

**Screen limits.**

.. list-table::
   :header-rows: 1
   :widths: 30 25 45

   * - figure
     - pass
     - why
   * - fitted delta
     - 24 to 40 LSB
     - 32 LSB of capacitor within 2 LSB in test mode, plus the offset difference of the two
       comparators, 6.2 LSB at 3 sigma for 0.94 mV a comparator at 0.64 mV per LSB, so a part at
       3 sigma can fail on delta alone
   * - redundancy of steps 1 to 10 of each branch, from its own fitted weights (every later step plus
       0.5 LSB, less the step)
     - at least minus its fit error
     - a step larger than what follows it leaves a gap in the search that no digital weight can close
   * - SNDR predicted from the fitted weights
     - at least 56 dB
     - the calibrated SNDR of the specification

Only a gap matters, so the screen judges the redundancy that the fitted steps leave and not the
deviation of each weight from nominal. Step 11 is the final step and is not judged. The fit error of
each redundancy is three times its rms wander over the last half of the fit plus twice the shortfall
of the last decision's weight below nominal, because decision noise pulls the fitted weights of the
last steps low. The redundancy of the nominal weights is 32.5, 16.5, 16.5, 8.5, 4.5, 2.5, 2.5,
0.5, 0.5 and 0.5 LSB for steps 1 to 10. The predicted SNDR is that of a -1 dBFS coherent
sine of 8,192 conversions through an ideal search with the fitted weights and delta, with the
post-fit epsilon added to every decision as noise, so it errs low against y. Like every SNDR here it
is a figure of y, which the 10-bit code reads lower. The screen prints the redundancy and fit error
of every judged step, and the step with the least redundancy over its error.

**Dead parts and refused dumps.** A dump whose decisions can never update the loop is a dead part
and fails with its reason: every decision 1, every decision 0, every line the same, a branch railed
in every conversion, or no record of 1024 conversions whose B codes span 512 LSB with both branches
inside their range. A dump is refused, with the file and line named and nothing written, when its
header is missing or different, a line is short or long, empty or holds another character, it is too
short, or its branches are swapped (the mean of X_A - X_B with nominal weights then lies below
the limit of -16 LSB, near -32 LSB).

**OUT.** OUT is checked before the dump is read. A missing folder, a folder, and the dump itself
(under any spelling or link) are refused. The file is written only after a successful fit, first to
``OUT.partial`` and then renamed, so a failed write leaves nothing behind.

**Exit codes.** ``python3 -m bidbranch.tester fit|screen DUMP [--out OUT]`` ends with 0 when the fit
succeeded (and for screen, the part passed), 1 for a failed part (a missed limit or a dead part) and
2 for a refused input, with a one-line error on stderr. make turns any non-zero code into its own
exit 2, so a script that bins parts must call the module directly.

**Weights file.** OUT holds one JSON object:

.. list-table::
   :header-rows: 1
   :widths: 20 20 60

   * - key
     - type
     - contents
   * - ``dump``
     - string
     - the dump's path as given
   * - ``conversions``
     - integer
     - conversions in the dump
   * - ``applied``, ``skipped``
     - integer
     - conversions that updated the loop, and the rest
   * - ``weights_a``, ``weights_b``
     - 12 numbers
     - fitted weights in LSB, decision 1 first, the last entry the weight of decision 12
   * - ``delta``
     - number
     - fitted delta in LSB

For example, from ``make fit`` on a dump of ``make model-dump`` (seed 1), with the numbers rounded
here to three decimals and the path shortened:

.. code-block:: json

   {"dump": "part.txt", "conversions": 40000, "applied": 40000, "skipped": 0,
    "weights_a": [270.694, 143.184, 71.200, 38.974, 22.667, 11.393, 5.495, 3.986, 1.970, 0.991, 0.738, 0.269],
    "weights_b": [277.698, 145.098, 69.422, 40.002, 23.051, 12.459, 5.791, 3.954, 1.971, 0.993, 0.738, 0.262],
    "delta": 31.420}

The file holds each number in full double precision. Firmware can load the weights and delta as its
starting point, in fixed point as above, in place of the nominal ones.

**Trying it without a tester.** ``make model-dump OUT=path`` writes a 40,000-conversion dump of a
typical model part converting a -1 dBFS sine, with planted weight errors on steps 1 to 7 that leave
every step at least 1.5 LSB of redundancy (``SEED=n``; ``GAP=step`` plants a gap on that step of A).
The fit and screen have been exercised on such dumps only. The one committed transistor dump,
``tests/cases/scan_dump_typ.txt``, holds three conversions and checks the polarity and branch order
of real bits; make fit refuses it as too short.

Characteristics
---------------

Min and max are over the corners and, where a count is given, the mismatch samples or model draws.
The runs are listed under Runs.

.. list-table::
   :header-rows: 1
   :widths: 30 12 10 10 10 8 20

   * - parameter
     - limit
     - min
     - typ
     - max
     - unit
     - source
   * - resolution
     -
     -
     - 10
     -
     - bit
     - design
   * - conversion rate (16 MHz clock)
     -
     -
     - 1
     -
     - MS/s
     - design
   * - full scale, differential
     -
     -
     - 2
     -
     - Vpp
     - design
   * - SNDR after 200k conversions of calibration, worst of 100 draws, -1 dBFS 453 kHz, of y, before
       rounding to the 10-bit code
     - at least 56
     - 61.68
     - 62.27
     - 62.90
     - dB
     - model, CI
   * - the same after 50k conversions (stretch), of y, before rounding to the 10-bit code
     - at least 56
     - 61.80
     - 62.54
     - 63.01
     - dB
     - model, CI
   * - the same with nominal weights, before calibration, of y, before rounding to the 10-bit code
     -
     - 59.08
     - 59.82
     - 60.55
     - dB
     - model, CI
   * - INL after calibration, 100 draws a corner, static transfer
     -
     - -1.11
     - 0.72
     - +1.04
     - LSB
     - model, M1 to M3
   * - DNL after calibration, the same
     -
     - -1.00
     - 0.91
     - +1.03
     - LSB
     - model, M1 to M3
   * - missing codes in the static transfer, the same
     -
     - 0
     - 0
     - 6
     -
     - model, M1 to M3
   * - offset error after calibration, the same
     -
     - -3.52
     - 0.81
     - +3.81
     - LSB
     - model, M1 to M3
   * - gain error after calibration, the same
     -
     - -0.09
     - 0.04
     - +0.14
     - percent
     - model, M1 to M3
   * - DC error with nominal weights, eight inputs within 95% of full scale, without mismatch
     - 3 at typ, 6
     -
     - 1.1
     - 1.1
     - LSB
     - transistors, CI and D1
   * - DC error with nominal weights, the same inputs, 5 mismatch samples a corner
     - 3 at typ, 6
     -
     - 1.4
     - 1.4
     - LSB
     - transistors, D1
   * - output offset, without mismatch
     -
     - -0.75
     - -0.75
     - -0.69
     - LSB
     - transistors, D1
   * - output offset with mismatch, sigma of 5 samples a corner
     -
     - 0.42
     - 0.44
     - 0.48
     - LSB
     - transistors, D1
   * - output offset with mismatch, 3 sigma
     -
     - 1.25
     - 1.32
     - 1.43
     - LSB
     - transistors, D1
   * - one LSB at the comparator (step 1's move at the top plates over its 272 LSB), 3 mismatch
       samples
     -
     - 0.655
     - 0.677
     - 0.695
     - mV
     - transistors, CI
   * - model against transistors on the same eight inputs
     - at most 2
     -
     - 1
     - 1
     - LSB
     - model and transistors, CI
   * - delta step, A's code with delta on minus off, 3 mismatch samples
     - 30 to 34
     - 32
     - 32
     - 32
     - LSB
     - transistors, CI
   * - SFDR of the sampled and held values, -1 dBFS 453 kHz, 64 points, 3 mismatch samples
     - at least 66
     - 84.4
     - 86.0
     - 94.2
     - dB
     - transistors, the clean-clone run of commit 3370c96 (the current stimulus)
   * - power at 1 MS/s: supply, reference and logic
     - at most 400 (project target 120 at typ)
     - 65.7
     - 86.1
     - 120.3
     - uW
     - transistors, CI (typ), P2 and P3
   * - figure of merit at typ, P / (2^ENOB x 1 MS/s), worst calibrated model SNDR of y
     -
     -
     - 81
     -
     - fJ per step
     - power and model, CI
   * - idle current, CLK running (see Supply and idle current)
     - at most 2 at typ (project row)
     - 0.42
     - 0.54
     - 4.94
     - uA
     - transistors, CI
   * - comparator decision at 1 mV overdrive
     - at most 4
     - 1.11
     - 1.52
     - 2.48
     - ns
     - extracted comparator, CI
   * - comparator input-referred noise (estimate from .noise)
     - at most 400 (stretch 250)
     - 115
     - 153
     - 192
     - uV rms
     - extracted comparator, CI
   * - comparator offset, sigma of 10 mismatch samples, before calibration
     -
     -
     - 1.16
     -
     - mV
     - extracted comparator, typ only, the clean-clone run of commit 3370c96 (in run CI the tenth
       sample stopped)
   * - controller setup and hold slack after routing, slow and fast, 5% derate
     - at least 0
     - 0.119 (hold)
     -
     - 0.720 (setup)
     - ns
     - stock OpenROAD flow, CI
   * - controller detailed-route violations
     - 0
     -
     - 0
     -
     -
     - stock OpenROAD flow, CI

The power at typ splits into 49.1 uW of analog supply, 8.5 uW from VREF and 28.5 uW of logic (run
CI). With the worst calibrated model SNDR at typ, 62.27 dB of y (10.05 effective bits of y, not of
the 10-bit code), the Walden figure of merit is 86.1 uW over 2^10.05 x 1 MS/s, 81 fJ per conversion
step. The comparator rows hold at both supply ends of every corner as well: the decision takes at
most 2.48 ns, the noise (estimate from .noise) is at most 196 uV and the smaller V_DS of the preamp
input pairs is at least 0.254 V (at ff, 85 C, 1.08 V, input common mode 0.78 V). The SFDR typ figure
is the median of the three typ samples. With mismatch, the two branches sampled up to 132 ps apart
in the CI run (185 ps on an earlier sampler), and the model keeps 185 ps.
The model draws its capacitances, settling, noise (an estimate from .noise) and offset from block
simulations at each corner, and every modelled part has that skew.

**Offset.** The output keeps the mean of the two comparators' offsets, (os_A + os_B)/2, which
calibration does not remove. The DC rows with mismatch use nominal weights, and the output offset of
a sample is the mean error over its eight distinct inputs. The samples draw the same mismatch at
every corner (sample n has seed n), so the three corners hold five draws, and the sigma is a rough
one. The comparator offset bench gives a second estimate: 0.94 mV sigma a comparator, divided by
the square root of 2 and by 0.649 mV per LSB, is 1.02 LSB sigma and 3.1 LSB at 3 sigma for the
output. These offset figures are from the circuit of commit bb2dbe1. With the tails at half their
current the offset bench gave 1.16 mV (10 samples, the clean-clone run of commit 3370c96) and
1.19 mV (10 samples, design notes, section Bias and power) at 0.677 mV per LSB, so the output's
3-sigma offset is now 3.6 to 3.7 LSB.

**Linearity.** The model rows come from 100 draws at each corner with the kit's capacitor mismatch,
the comparator offset of the model bench and the 185 ps branch skew, each calibrated for 200k
conversions on a -1 dBFS sine, then converting a ramp of 32 points an LSB with frozen weights and
without noise. Typ is the median draw at typ (of its largest INL or DNL magnitude, missing codes,
offset or gain error magnitude), and min and max are the extremes over every draw and corner. The
code is the 10-bit code above, and the figures follow the code-density method against the line
through the first and last transitions. Offset error is the output-referred shift of that line at
mid-scale (positive when the codes come early), and gain error is the ideal span of 1022 LSB over
the measured span, less 1. A few draws miss codes in the static transfer (up to 6 in one draw, none
in the median draw). With the comparator noise (an estimate from .noise) and the kT/C noise of the
model on the same ramp, as a histogram test on a part sees it, no code is missing and the DNL lies
within -0.91 and +0.94 LSB. The model's comparator offset (0.64 mV sigma at typ, DC copies of the
comparator) reads lower than the 0.94 mV of the clocked offset bench, so the transistor rows above
are the ones to use for offset.

Runs
----

Every run below simulates the comparator and both CDAC arrays extracted. Run CI and runs P2 and P3
simulate the current circuit, with the preamplifier tails at half their first current, the
power-down and the gated controller. The other runs simulate the circuit of commit bb2dbe1, before
those changes, and were made in the clean clone of that commit's CI run with the ``make`` targets
named. Of them, the offset figures of D1 and the model rows M1 to M4 would change with the lower
tail current (its comparator offset and noise are larger), and they were not run again.

.. list-table::
   :header-rows: 1
   :widths: 8 50 14 14 14

   * - run
     - command
     - commit
     - corners
     - source
   * - CI
     - ``signoff run signoff/adc.toml`` through ``.ci/run`` in a clean clone, its spec rows (the run
       was stopped in its fault runs, see the README, section CI)
     - db6c664
     - typ, slow, fast
     - model, transistors, flow
   * - D1
     - ``make dc-mismatch CHARACTERISE_JOBS=5``: ``signoff sim -j 5 benches/crossings.toml dc --corner
       typ,slow,fast --samples 5``, nominal run and 5 samples a corner, then ``python3 -m
       bidbranch.dc_offset``
     - bb2dbe1
     - typ, slow, fast
     - transistors
   * - P2, P3
     - ``signoff sim signoff/adc.toml power --corner slow,fast -j 2`` (P3 at fast); slow stopped with
       "timestep too small" in the controller run until the replayed decisions got their wire, and
       P2 is the run with it (commit 11beec0)
     - db6c664, 11beec0
     - slow, fast
     - transistors
   * - V1 to V5
     - ``signoff sim -j 1 benches/crossings.toml dc --corner typ --samples 0 --at vref_ohm=R
       --at vref_henry=2n`` with R of 10, 30, 100, 300 and 1000
     - bb2dbe1
     - typ
     - transistors
   * - C1
     - ``make common-mode``: the dc bench at typ with ``--at input_cm=0.45`` and ``0.55``
     - bb2dbe1
     - typ
     - transistors
   * - I1
     - ``make integration``, first two lines: ``benches/integration.sp`` with EN low for 1 us, then
       one conversion, the next tracking start, a 50 mV step late in that tracking phase, and EN low
       again after the second conversion
     - bb2dbe1
     - typ, fast
     - transistors
   * - I2
     - ``make integration``, last line: ``benches/idle_logic.sp``, the synthesised controller with
       EN low
     - bb2dbe1
     - typ, fast
     - transistors (kit cells)
   * - M1 to M3
     - ``python3 -m bidbranch.linearity`` on the ``model_parameters.json`` that the model bench of run
       CI saved at typ, slow and fast (what ``make linearity`` does after its own model bench run)
     - bb2dbe1
     - typ, slow, fast
     - model
   * - M4
     - the same at typ with ``--fixed-point 10-22`` (``make fixed-point BITS=10-22``)
     - bb2dbe1
     - typ
     - model

The ``input_cm`` parameter of ``benches/dc.sp`` defaults to VREF/2 and leaves the deck's other runs
as they were.

Curves
------

The curves are made by ``make plots`` (``bidbranch/datasheet_plots.py``) from the run folders of the
sign-off run of commit ``db6c664`` (run CI).
The model reruns from the block parameters that the model bench saved at each corner, and the DC
errors are read from the dc bench's logs.

.. figure:: model_spectrum.png

   Model spectrum of the worst of 100 draws at the worst corner, with nominal weights and after
   200k conversions of calibration.

.. figure:: model_convergence.png

   Model SNDR of y over 8192 conversions with frozen weights against the number of calibration
   conversions, worst and median of 100 draws at each corner.

.. figure:: dc_error.png

   DC error of the eight inputs with nominal weights, transistors against the model with no mismatch,
   at each corner.

.. figure:: power_rate.png

   Power against conversion rate in triggered mode at typ and fast, from the energy of one
   triggered conversion and the idle power, with the continuous 1 MS/s figure of the power bench.

.. figure:: comparator_layout.png

   Layout of the comparator, drawn by ``layout/comparator.py`` from the kit's PCells.

.. figure:: cdac_layout.png

   Layout of one branch's CDAC array (180 um by 180 um), drawn by ``layout/cdac.py`` from the kit's
   cmim PCell: 2,208 units in 48 columns with their dummy ring, the top buses above, the bottom-plate
   buses and ports below and the two reset switches at the top left.

Tools
-----

The figures were made with these versions, as each tool's own version option prints them.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - tool
     - version
   * - ngspice (with KLU, XSPICE and the Icarus shim)
     - 45
   * - Icarus Verilog
     - 13.0 (stable)
   * - Yosys (with its built-in ``read_slang``)
     - 0.69+post
   * - OpenROAD (with OpenROAD-flow-scripts under ``/opt/orfs/flow``)
     - 26Q2
   * - KLayout, and its Python module under ``$PYTHON_EXE``
     - 0.30.8, and 0.30.12
   * - Magic
     - 8.3.629
   * - Netgen
     - 1.5.321
   * - signoff
     - 1.6c
   * - Python, numpy, matplotlib, pytest
     - 3.11.7, 2.4.6, 3.11.2, 9.2.0
   * - GNU make
     - 4.4.1
