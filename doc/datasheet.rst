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

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 6 76

   * - pin
     - dir
     - function
   * - VINP, VINN
     - in
     - differential input, 0.5 V common mode, sampled by bootstrapped switches; drive through at most 100 Ohm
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
     - conversions run while high
   * - TEST, TEST_SCAN
     - in
     - test mode, see below
   * - DATA_A[11:0], DATA_B[11:0]
     - out
     - raw decisions of the last conversion, decision 1 in bit 11; a 1 means the input was above the
       DAC level at that step
   * - DATA_VALID
     - out
     - high for one cycle when DATA_A and DATA_B change
   * - SCAN_OUT, SCAN_FRAME
     - out
     - raw bits shifted out in scan mode, SCAN_FRAME high with the first bit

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
     - decision 12 is captured; DATA_A, DATA_B and DATA_VALID change on this edge; tracking starts
   * - 13 to 15
     - tracking, 187.5 ns

After EN rises the controller tracks for three cycles before its first sampling edge, so the first
DATA_VALID comes 17 cycles after EN. A conversion past its sampling edge always completes, and EN
low stops the controller after it.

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
     - delta on, raw bits shifted out on SCAN_OUT

In scan mode a frame starts on the edge that raises DATA_VALID: SCAN_FRAME is high for that one
cycle and SCAN_OUT carries A's decision 1. The next 23 rising edges shift out A's decisions 2 to 12
and then B's decisions 1 to 12. SCAN_OUT changes on rising edges, so a tester samples it on falling
edges. A frame lasts 24 cycles, longer than a conversion, so every second conversion is scanned. A
frame always runs all 24 bits whatever EN, TEST and TEST_SCAN do, and SCAN_OUT is low between
frames.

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

Production test
---------------

A tester sets TEST and TEST_SCAN high, applies a busy input (a -1 dBFS sine serves), and records the
frames on SCAN_OUT into a dump: a header line, then one line of 24 characters 0 or 1 per frame, A's
twelve decisions first, first decision first.

.. code-block:: text

   # comment lines before the header may name the part and the test run
   format=bidbranch-bits-1 polarity=1-above order=A,B
   000101110010000100011010
   ...

``make fit DUMP=part.txt`` runs the loop above over the dump and prints both branches' weights, delta,
the updates applied and skipped and the rms of epsilon after the fit (``OUT=weights.json`` also writes
them). ``make screen DUMP=part.txt`` fits the same way and passes or fails the part:

.. list-table::
   :header-rows: 1
   :widths: 30 30 40

   * - figure
     - pass
     - why
   * - fitted delta
     - 24 to 40 LSB
     - 32 LSB of capacitor plus the offset difference of the comparators
   * - each step weight minus nominal, steps 1 to 10
     - within 32.5, 16.5, 16.5, 8.5, 4.5, 2.5, 2.5, 0.5, 0.5, 0.5 LSB
     - the redundancy of the step; a larger error leaves a gap no weight can close
   * - SNDR predicted from the fitted weights
     - at least 56 dB
     - the calibrated SNDR of the specification

A dump needs at least 30,000 frames, and 30,000 of them must pass the skip and record rules. A dump
is refused, with the file and line named and nothing written, when its header is missing or
different, a line is short or long or holds another character, it is too short, or its branches are
swapped (the mean of X_A - X_B with nominal weights is then near -32 LSB). The command behind the
make targets, ``python3 -m bidbranch.tester screen part.txt``, exits with 1 for a failed part and 2
for a refused dump, and make stops with an error on either.

Characteristics
---------------

Every figure below comes from the clean-clone CI run (``.ci/run``) of commit ``15283dc``, at the
corners typ (tt, 1.2 V, 27 C), slow (ss, 1.08 V, -40 C, wcs passives) and fast (ff, 1.32 V, 85 C, bcs
passives), with VREF at 1.0 V. "Transistors" means the schematic netlists with the comparator
extracted from its layout (capacitance only) and the RTL controller in d_cosim; the power row adds
the synthesised controller on the kit's transistors. Min and max are over the corners and, where a
count is given, the mismatch samples.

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
   * - SNDR after 200k conversions of calibration, worst of 100 draws, -1 dBFS 453 kHz
     - at least 56
     - 62.90
     - 63.15
     - 63.23
     - dB
     - model
   * - the same after 50k conversions (stretch)
     - at least 56
     - 62.93
     - 63.07
     - 63.31
     - dB
     - model
   * - the same with nominal weights, before calibration
     -
     - 60.51
     - 61.13
     - 61.43
     - dB
     - model
   * - DC error with nominal weights, eight inputs within 95% of full scale
     - 3 at typ, 6
     -
     - 0.50
     - 0.75
     - LSB
     - transistors
   * - model against transistors on the same eight inputs
     - at most 2
     -
     - 0.54
     - 0.54
     - LSB
     - model and transistors
   * - delta step, A's code with delta on minus off, 3 mismatch samples
     - 30 to 34
     - 31.78
     - 32.86
     - 33.26
     - LSB
     - transistors
   * - SFDR of the sampled and held values, -1 dBFS 453 kHz, 64 points, 3 mismatch samples
     - at least 66
     - 73.7
     - 83.4
     - 84.8
     - dB
     - transistors
   * - power at 1 MS/s: supply, reference and logic
     - at most 400
     -
     - 154.2
     -
     - uW
     - transistors, typ only
   * - comparator decision at 1 mV overdrive
     - at most 4
     - 1.05
     - 1.44
     - 2.29
     - ns
     - extracted comparator
   * - comparator input-referred noise (estimate from .noise)
     - at most 400 (stretch 250)
     - 67
     - 88
     - 109
     - uV rms
     - extracted comparator
   * - comparator offset, sigma of 10 mismatch samples, before calibration
     -
     -
     - 0.94
     -
     - mV
     - extracted comparator, typ only
   * - controller setup and hold slack after routing, slow and fast, 5% derate
     - at least 0
     - 0.119 (hold)
     -
     - 1.723 (setup)
     - ns
     - stock OpenROAD flow
   * - controller detailed-route violations
     - 0
     -
     - 0
     -
     -
     - stock OpenROAD flow

The power at typ splits into 92.4 uW of analog supply, 7.9 uW from VREF and 53.9 uW of logic. The
comparator rows hold at both supply ends of every corner as well: the decision takes at most 2.29 ns,
the noise is at most 110 uV and the smaller V_DS of the preamp input pairs is at least 0.22 V (at ff,
85 C, 1.08 V). The SFDR typ figure is the median of the three typ samples. With mismatch, the two
branches sample up to 185 ps apart. The model draws its capacitances, settling, noise and offset from
block simulations at each corner, and every modelled part has that skew.

Curves
------

The curves are made by ``make plots`` (``bidbranch/datasheet_plots.py``) from the run folders of the
CI run of commit ``97ed42c``, whose model and dc figures the run of ``15283dc`` repeated exactly. The
model reruns from the block parameters that the model bench saved at each corner, and the DC errors
are read from the dc bench's logs.

.. figure:: model_spectrum.png

   Model spectrum of the worst of 100 draws at the worst corner, with nominal weights and after
   200k conversions of calibration.

.. figure:: model_convergence.png

   Model SNDR of 8192 conversions with frozen weights against the number of calibration conversions,
   worst and median of 100 draws at each corner.

.. figure:: dc_error.png

   DC error of the eight inputs with nominal weights, transistors against the model with no mismatch,
   at each corner.

.. figure:: comparator_layout.png

   Layout of the comparator, drawn by ``layout/comparator.py`` from the kit's PCells.
