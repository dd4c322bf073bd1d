# bidbranch-adc

bidbranch-adc is a 10-bit, 1 MS/s differential SAR ADC hard macro for the general-purpose ADC of a
microcontroller, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Two half-size capacitor
branches, A and B, convert every sample in parallel. A delta capacitor adds 32 LSB to branch A, so
the two decision paths always differ, and firmware calibrates every weight and delta itself by
split-delta LMS on the difference of the two codes. The macro delivers the 12 raw decisions of each
branch, and a production tester reads them through a test mode. Full scale is 2 Vpp differential
from a 1.0 V bench reference (1 LSB = 1.953 mV).

The comparator and the CDAC array of each branch are drawn: their layouts pass DRC and LVS, and
every bench simulates them from their extracted netlists. The controller is synthesised onto the
kit's standard cells and routed by the stock OpenROAD flow. The sampler, the DAC drivers and the bias
are schematics, and there is no layout of the assembled core and no LEF or Liberty view yet. The two
drawing steps left (sampler, core) are listed in `signoff/pending`.

The macro powers itself down between conversions: with EN low, or with EN high and no START, the
bias of the comparators is cut and the controller gates its own clock and the comparators'. START
held high with EN converts continuously at 1 MS/s, and a one-cycle START pulse converts once, so the
power scales with the rate. A SystemVerilog behavioural view (`rtl/bidbranch_adc.sv`) runs the RTL
controller around an ideal core for SoC simulation.

```
 VINP --[sampler P]-- vs_p --+-----------+
 VINN --[sampler N]-- vs_n --|--+--------|--+
                             |  |        |  |
                          +--+--+--+  +--+--+--+
            VREF -------->| cdac A |  | cdac B |<---- cdac_driver inverters on VREF
                          +----+---+  +---+----+      (one per bottom plate)
                         top_a |          | top_b
                        +------+-----+ +--+---------+
  VREF -> bias -- vbn ->|comparator A| |comparator B|
                        +------+-----+ +--+---------+
                         dec_a |          | dec_b
                        +------+----------+---------+
  CLK, RST_N, EN, ----->|  adc_ctrl (SystemVerilog) |----> DATA_A, DATA_B, DATA_VALID,
  START, TEST,          |  clock gate, pd to bias   |      SCAN_OUT, SCAN_FRAME, PD
  TEST_SCAN             +---------------------------+
```

## Results

`signoff/adc.toml` is a configuration of kind models, and for such a configuration signoff prints
every row as "met on the schematic". Its runs simulate the comparator and both CDAC arrays extracted
all the same (each run folder's `cells.spice` says "comparator, extracted by Magic" and "cdac,
extracted by Magic"). The drawn blocks' own rows are in `signoff/comparator.toml` and
`signoff/cdac.toml`, of kind analog, which also run DRC, LVS and extraction.

The table gives the current design. The transistor figures come from ngspice with the RTL
controller in d_cosim where the whole converter runs, the sampler, drivers and bias as schematics,
and the comparator and CDAC arrays extracted from their layouts. The calibrated SNDR comes from the
numpy model, whose capacitances (both top plates of the extracted array together), settling, noise
and offset come from block simulations at the same corner. Every SNDR of the table is that of the
calibrated output y = (X_A - D + X_B)/2 before rounding. The 10-bit code adds its quantization noise,
so its SNDR is lower. The comparator noise is an estimate from `.noise`, because ngspice has no
periodic noise analysis. "typ", "slow" and "fast" are the corners of `signoff/adc.limits.toml`.
The figures come from the sign-off run of `signoff/adc.toml` in a clean clone of commit `db6c664`
(its spec rows, before it was stopped in its fault runs), except where a row names another run.
The SFDR stimulus was re-centred after that run (section CI).

| row | limit | typ | slow | fast | source |
|---|---|---|---|---|---|
| dc_typical, dc_corners: largest error over the eight DC inputs (nine conversions, the first input twice), nominal weights, no mismatch | 3 LSB at typ, 6 LSB | 1.1 LSB | 1.1 LSB | 1.1 LSB | transistors |
| delta_step: A's code with delta on minus off, 3 mismatch samples | 30 to 34 LSB | 32 LSB | 32 LSB | 32 LSB | transistors |
| sfdr: held values of a -1 dBFS 453 kHz sine, 64 points, 3 mismatch samples, each run's own step weights | at least 66 dB | 84.4 to 86.5 dB | 86.1 to 89.8 dB | 90.7 to 94.2 dB | transistors (the clean-clone run of commit `3370c96`, whose stimulus is the current one; worst residue 2.64 LSB) |
| power at 1 MS/s: supply, reference and logic | at most 400 uW | 86.1 uW (49.1 analog supply, 8.5 reference, 28.5 logic) | | | transistors |
| power_target (project row) | at most 120 uW | 86.1 uW | | | transistors |
| figure of merit at typ, P / (2^ENOB x 1 MS/s) with the worst calibrated model SNDR of y (62.27 dB of y, 10.05 effective bits of y, not of the 10-bit code) | | 81 fJ per step | | | power and model |
| comparator_delay at 1 mV, in `signoff/adc.toml` and as comparator_delay_drawn in `signoff/comparator.toml` | at most 4 ns | 1.52 ns | 2.48 ns | 1.11 ns | extracted comparator |
| comparator_noise, estimate from .noise | at most 400 uV rms (stretch 250) | 153 uV | 115 uV | 192 uV | extracted comparator |
| comparator_offset, 10 mismatch samples | reported | 1.16 mV sigma (the clean-clone run of `3370c96`; in the run of `db6c664` the tenth sample stopped, see CI) | | | extracted comparator |
| sndr_calibrated: worst of 100 draws, 200k conversions of calibration, then 8192 with frozen weights, SNDR of y, before rounding to the 10-bit code | at least 56 dB | 62.27 dB | 62.90 dB | 61.68 dB | model |
| sndr_calibrated_50k (stretch): the same after 50k conversions, of y, before rounding to the 10-bit code | at least 56 dB | 62.54 dB | 63.01 dB | 61.80 dB | model |
| the same 100 draws with nominal weights, before calibration, of y, before rounding to the 10-bit code | reported | 59.82 dB | 60.55 dB | 59.08 dB | model |
| model_agreement: model against transistors on the DC inputs | at most 2 LSB | 1 LSB | 1 LSB | 0.5 LSB | model and transistors |
| logic_bench, logic_reset | 0 | 0 and 0 | | | RTL in Icarus |
| logic_setup_slack, logic_hold_slack: worse of the flow's slow and fast corners, 5% derate | at least 0 | setup 0.720 ns, hold 0.119 ns | | | stock OpenROAD flow |
| logic_route_violations, logic_derate | 0, at least 5% | 0, 5% | | | stock OpenROAD flow |
| idle_current (project row): VDD and VREF after a triggered conversion, CLK at 16 MHz, controller and clock buffer included | at most 2 uA at typ | 0.54 uA | 0.42 uA | 4.94 uA (leakage) | transistors |
| power_100k (project row): triggered conversion energy x 100 kS/s + idle | at most 25 uW at typ | 9.68 uW (90.3 pJ a conversion) | 7.60 uW | 18.1 uW | transistors |
| wake_tail_error (project row): preamp tail current at decision 1 after power-down against settled | at most 5% | 0.019% | 0.024% | 0.009% | transistors |
| wake_dc_typical, wake_dc_corners (project rows): first conversion after power-down | 3 LSB at typ, 6 LSB | 0.70 LSB | 0.70 LSB | 0.70 LSB | transistors |
| cdac_delta_drawn, in `signoff/cdac.toml`: delta of the extracted array alone | 30 to 34 LSB | 32.08 LSB | 32.08 LSB | 32.09 LSB | extracted CDAC (CI run of `11041db`, array unchanged since) |
| cdac_step_error (project row): worst step weight's distance from nominal over its redundancy | at most 1 | 0.070 | 0.065 | 0.077 | extracted CDAC (the same run) |
| cdac_top_parasitic (project row): load of a top plate beyond its own capacitors (missed, listed in `signoff/pending`) | at most 150 fF | 306 fF | 308 fF | 304 fF | extracted CDAC (the same run) |
| sampler_stress (project row): largest terminal pair of the sampler devices with a 110% input, at 1.08 and 1.32 V, listed exceptions excluded | at most 1.6 V | 1.22 and 1.48 V | 1.33 and 1.52 V | 1.19 and 1.46 V | transistors |
| comparator_headroom, _delay_crossings, _noise_crossings (project rows) at 1.08 and 1.32 V, input common mode 0.78 and 0.81 V | at least 0.15 V, at most 4 ns, at most 400 uV rms | | worst 2.48 ns | worst 0.254 V, 196 uV | extracted comparator |
| behavioural view against the transistor decisions of the dc bench at typ | no disagreement | 170 of 216 decisions compared, none differ | | | `tests/test_behavioural_view.py` |

The project's own rows (`signoff/adc.toml`) hold the sampler's devices within the kit's 1.6 V on
every terminal pair, and the comparator at the converter's input common mode and both supply ends
of every corner, which covers the crossings ss, -40 C, 1.32 V and ff, 85 C, 1.08 V. Gate-to-bulk
over an inverted channel stands as a listed exception on three sampler devices, 2.20 V at most (the
design notes, section Device stress, give their figures). The comparator benches hold the input
common mode at 0.79 V, where the converter's top plates sit during its decisions at typ, and the
crossing rows run at 0.78 and 0.81 V. At ff, 85 C, 1.08 V the smaller V_DS of the preamp input pairs
is 0.195 V at 0.81 V (limit 0.15 V). Mismatch runs of the dc bench, runs at the crossings and the
integrator's figures are in `doc/design_notes.rst` and `doc/datasheet.rst`.

## Set-up and use

The project needs, on the machine:

| tool | version used here | for |
|---|---|---|
| ngspice with XSPICE and the Icarus shim | 45 | every bench |
| Icarus Verilog | 13.0 | the controller in d_cosim, the logic bench and the reset test |
| Yosys with its built-in `read_slang` | 0.69 | synthesis of the controller |
| OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`) | 26Q2 | the controller's flow |
| KLayout with its Python module, found through `$PYTHON_EXE` | 0.30.8 | the comparator and CDAC layout scripts and DRC |
| Magic and Netgen | 8.3.629 and 1.5.321 | extraction and LVS, run by signoff |
| Python 3 with numpy, matplotlib and pytest (`make setup` installs them) | 3.11, numpy 2.4, matplotlib 3.11, pytest 9.2 | measurement code, model, tester, tests |
| the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) | as installed | models, cells, PCells, DRC |
| `signoff`, the project's sign-off command | 1.6c | every check of `signoff/*.toml` |

The last line of `signoff run` is its verdict, and only `SIGNOFF PASS` means signed off.
`SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, builds the nominal weights, the cosimulation object, the controller harness, the synthesised controller, the SFDR stimulus and the GDS of the comparator and the CDAC array from source, runs `signoff run` whole on `signoff/adc.toml`, `signoff/comparator.toml` and `signoff/cdac.toml` and prints the pending list |
| `make test` | the same, then the unit tests (pytest); `.ci/run` calls it |
| `make unit` | builds the cosimulation object and the controller harness, then runs the unit tests |
| `make bench BENCH=dc CORNER=typ` | builds from source and runs one bench at one corner (`signoff sim`) on `JOBS` cores; `SAMPLES=N` sets the mismatch samples, and `make help` lists the benches |
| `make flow` | the controller through the stock OpenROAD flow at the slow and fast corners, with its slack, route violations and derate printed (also run by sign-off as the `flow` bench) |
| `make plots LABEL="run"` | the datasheet curves in `doc/` from the run folders of the model and dc benches at typ, slow and fast in `RUN` (default `build/signoff/adc`, as a whole sign-off run leaves it); if any of the six is missing, nothing is written and the missing ones are named |
| `make fit DUMP=path`, `make screen DUMP=path` | the production tester on a dump of raw bit pairs: LMS fit with the weights and delta printed (`OUT=path` writes them), then pass or fail on the delta window, the redundancy of each step from the fitted weights and the predicted SNDR, with the limits printed; exercised on model-part dumps only, by `tests/test_tester.py` |
| `make model-dump OUT=path` | a 40,000-conversion dump of a typical model part with planted weight errors (`SEED=n`, and `GAP=step` for a gap on that step), to try `make fit` and `make screen` without a tester |
| `make dc-mismatch`, `make crossings`, `make vref-wire`, `make scan-dump` | runs outside CI: the dc bench with 5 mismatch samples at each corner, the comparator, sampler and delta benches at the crossings of the ranges, the dc bench with VREF fed through 10 Ohm and 2 nH, and the whole converter in scan mode, which rewrites `tests/cases/scan_dump_typ.txt` |
| `make integration`, `make common-mode` | runs outside CI for the datasheet: the idle current with EN low and the input kick at a tracking start (typ and fast), the synthesised controller's idle current, and the dc bench at typ with the input common mode 50 mV either side of VREF/2 |
| `make linearity`, `make fixed-point` | the model bench at `CORNER` (default typ), then INL, DNL, offset and gain error of its 100 calibrated draws, or the smallest number of fractional bits of the calibration loop within 0.1 dB of floating point (`BITS=10-20`) |
| `make view-weights`, `make dc-decisions` | the behavioural view's weights include from the nominal weights, and the dc bench at typ, which rewrites `tests/cases/dc_decisions_typ.txt`, the transistor decisions that the view's test compares against (outside CI) |
| `make help` | lists the targets |

While designing, one bench at one corner is run with
`signoff sim signoff/adc.toml BENCH --corner typ`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block: `sampler`, `cdac`, `cdac_driver`, `comparator`, `bias`, and `adc_core`, which only instantiates them through its branch and step subcircuits |
| `rtl/` | `adc_ctrl`, the conversion control, its wrapper for d_cosim, and `bidbranch_adc`, the behavioural view of the macro, with its generated weights include |
| `benches/` | ngspice decks of the benches, `converter.inc`, the converter with its controller harness and clock buffer, which every deck with the RTL controller includes, and `crossings.toml`, the configuration of the runs outside CI |
| `layout/` | `comparator.py` and `cdac.py`, the klayout.db scripts that draw the comparator and one branch's CDAC array from the kit's PCells into `build/layout/` |
| `bidbranch/` | measurement and reconstruction code, the nominal-weight generator and its output, the model (`model.py`), the firmware's calibration loop (`calibration.py`), the model bench, the production tester (`tester.py`) and the flow bench |
| `flow/`, `mk/` | synthesis of the controller onto kit cells, the generator of the controller harness for d_cosim, the stock OpenROAD flow settings, constraints and hooks of the controller, and the make rules of the logic, the flow, the layout and the runs outside CI |
| `signoff/` | `adc.toml` (the converter, kind models), `comparator.toml` and `cdac.toml` (the drawn comparator and CDAC array, kind analog), the locked limits and the pending list |
| `tests/` | pytest tests, logic testbenches, and our own test inputs in `tests/cases/` |
| `doc/` | the datasheet with its curves (made by `make plots`), the design review table, the design notes and the layout plots of the comparator and the CDAC array (`make layout-png`) |

## Interface

The pin names are those of `doc/datasheet.rst`, which gives their timing.

| pin | dir | function |
|---|---|---|
| VINP, VINN | in | differential input, 0.5 V common mode, through the bootstrapped samplers |
| VREF | in | 1.0 V bench reference, sets full scale |
| VDD, VSS | supply | 1.2 V (1.08 to 1.32 V) and ground |
| CLK | in | 16 MHz, 16 cycles per conversion |
| RST_N | in | asynchronous reset, active low |
| EN | in | enables conversions; low, the running conversion completes and the macro powers down |
| START | in | with EN high, held high converts continuously, a one-cycle pulse converts once |
| TEST, TEST_SCAN | in | TEST high with TEST_SCAN low forces delta off; with TEST_SCAN high the raw bits are shifted out |
| DATA_A[11:0], DATA_B[11:0] | out | raw decisions of the last conversion, decision 1 in bit 11 |
| DATA_VALID | out | high for one cycle when DATA_A and DATA_B change |
| SCAN_OUT, SCAN_FRAME | out | 24 raw bits of every second conversion, A first, SCAN_FRAME high with the first bit |
| PD | out | high while the macro is powered down (bias cut, clocks gated) |

A raw decision of 1 means that the input is above the DAC level at that step. The converter output
in LSB is (X_A - delta + X_B)/2, where X is the sum of the decisions taken as +1 and -1 and weighted
by `bidbranch/nominal_weights.json` (generated from the unit counts of the capacitors in
`cells/cdac.spice` by `python3 -m bidbranch.weights`).

## CI

`.ci/run` installs what it uses and runs `make test`, which runs `signoff run` on the three
configurations one after another on every core, then the unit tests, and prints its wall time at
the end.

- The recorded CI run of commit `1bc3676` failed with exit status 2 after 2520 s. Its printed part
  shows the unit tests passing and the pending list, not the failing check. The three
  configurations then ran side by side with the unit tests, so on a two-core machine each converter
  run had a fraction of a core against its time-out. The same commit in a clean clone here, held to
  two cores that other work shared, passed in 8158 s (every dc run took 11 to 20 minutes). The
  configurations and the unit tests now run one after another.
- A clean-clone sign-off run of commit `db6c664` met every spec row of `signoff/adc.toml` but two: an
  SFDR sample at fast read a residue of 3.07 LSB, over the post's 3.0 LSB guard, because the held
  delays had become 0.15 to 0.3 ns shorter with the lower tail current, and one SFDR sample at slow
  and one comparator offset sample stopped with "timestep too small". It was stopped in its fault
  runs. The stimulus now assumes 4.5 ns and -0.8 LSB in place of 4.8 ns and -0.6 LSB, picked from
  the held values of that run at typ and of a sampler run at slow and fast (worst residue 2.64 LSB),
  and the offset deck runs with a current tolerance of 0.1 nA (design notes, section Bias and
  power).
- A clean-clone run of `.ci/run` on commit `3370c96` met 25 of 25 spec items of `signoff/adc.toml`,
  with every SFDR sample met (84.4 to 94.2 dB, worst residue 2.64 LSB). It was not run to its end.
  The recorded CI of the landing at commit `3423ee0` passed in 3642 s.
- A clean-clone run here of the tree of commit `8d90623` (documents only since `3423ee0`) failed after
  3107 s, with 25 of 25 spec items of `signoff/adc.toml` passed. The build of the fault
  `comparator_output_inverted` stopped in the import of the kit's PCell library, which writes its
  preprocessed via code to one fixed file in the temporary folder and deletes it after import.
  Another layout build running at the same time had deleted the file first. The comparator's layout
  script, which the array's script imports, now gives that import a temporary folder of its own.
  Two builds of each block started together then gave layouts equal to those of the failed run.
- A clean-clone run of `.ci/run` here on commit `7320b30`, which carries that fix, passed in 3121 s:
  `signoff/adc.toml` and `signoff/comparator.toml` signed off, `signoff/cdac.toml` open on its
  listed `cdac_top_parasitic` row, and 416 unit tests passed with 7 listed misses.
  A clean-clone run of `9043339`, where the array's script takes the guard from the comparator's,
  gave the same results in 3399 s.

Wall times differ several-fold between machines of this kind (earlier clean-clone runs took 447 s
on one and 2,077 s on another), so they are compared only within one run on one machine.
