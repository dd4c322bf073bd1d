# bidbranch-adc

bidbranch-adc is a 10-bit, 1 MS/s differential SAR ADC hard macro for the general-purpose ADC of a
microcontroller, on IHP SG13G2 at 1.2 V (1.08 to 1.32 V, -40 to 85 C). Two half-size capacitor
branches, A and B, convert every sample in parallel. A delta capacitor adds 32 LSB to branch A, so
the two decision paths always differ, and firmware calibrates every weight and delta itself by
split-delta LMS on the difference of the two codes. The macro delivers the 12 raw decisions of each
branch, and a production tester reads them through a test mode. Full scale is 2 Vpp differential
from a 1.0 V bench reference (1 LSB = 1.953 mV).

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
  CLK, RST_N, EN, ----->|  adc_ctrl (SystemVerilog) |----> data_a, data_b, data_valid,
  TEST, TEST_SCAN       +---------------------------+      scan_out, scan_frame
```

## Results

The comparator is drawn and simulated from its extracted layout (capacitance only) wherever it
appears, in its own configuration and in the converter's. Every other block is simulated from its
schematic, with the RTL controller in d_cosim where the whole converter runs. The calibrated SNDR
comes from the numpy model, whose capacitances, settling, noise and offset come from block
simulations at the same corner. "typ", "slow" and "fast" are the corners of
`signoff/adc.limits.toml`. The figures come from the clean-clone CI run of commit `15283dc`
described under CI, where both configurations ended SIGNOFF PASS. `doc/datasheet.rst` holds the
characteristics and curves for an integrator and a test engineer.

| row | limit | typ | slow | fast |
|---|---|---|---|---|
| dc_typical, dc_corners: largest DC error of 9 conversions, nominal weights | 3 LSB at typ, 6 LSB | 0.50 LSB | 0.60 LSB | 0.75 LSB |
| delta_step: A's code with delta on minus off, 3 mismatch samples | 30 to 34 LSB | 31.9 to 33.0 LSB | 31.8 to 31.9 LSB | 32.9 to 33.3 LSB |
| sfdr: held values of a -1 dBFS 453 kHz sine, 64 points, 3 mismatch samples, each run's own step weights | at least 66 dB | 77.9 to 84.5 dB | 73.7 to 83.6 dB | 82.4 to 84.8 dB |
| power at 1 MS/s: supply, reference and logic | at most 400 uW | 154.2 uW (92.4 analog supply, 7.9 reference, 53.9 logic) | | |
| comparator_delay at 1 mV, extracted | at most 4 ns | 1.44 ns | 2.29 ns | 1.05 ns |
| comparator_delay_drawn, `signoff/comparator.toml`, extracted | at most 4 ns | 1.44 ns | 2.29 ns | 1.05 ns |
| comparator_noise, extracted, estimate from .noise | at most 400 uV rms (stretch 250) | 88 uV | 67 uV | 109 uV |
| comparator_offset, extracted, 10 mismatch samples | reported | 0.94 mV sigma | | |
| logic_bench, logic_reset (RTL in Icarus) | 0 | 0 and 0 | | |
| planted faults: comparator output inverted, step 2 plate oversized (model), delta not forced off (logic), comparator layout (LVS) | caught | 4 of 4 | | |
| sndr_calibrated: model, worst of 100 draws, 200k conversions of calibration, then 8192 with frozen weights | at least 56 dB | 63.15 dB | 63.23 dB | 62.90 dB |
| sndr_calibrated_50k (stretch): the same after 50k conversions | at least 56 dB | 63.07 dB | 63.31 dB | 62.93 dB |
| model_agreement: model against transistors on the DC inputs | at most 2 LSB | 0.54 LSB | 0.54 LSB | 0.54 LSB |
| logic_setup_slack, logic_hold_slack: stock OpenROAD flow, worse of its slow and fast corners, 5% derate | at least 0 | setup 1.723 ns, hold 0.119 ns | | |
| logic_route_violations, logic_derate | 0, at least 5% | 0, 5% | | |

The comparator benches hold the input common mode at 0.79 V, where the converter's top plates sit
during its decisions at typ. The delta bench reads 0.787 V at slow, 0.792 V at fast and 0.800 V at
ff, 85 C, 1.08 V, so the project's own rows also run the comparator at 0.78 and 0.81 V, at both
supply ends of every corner. That includes ff, 85 C, 1.08 V, where the first comparator lost its
gain. There the smaller V_DS of the preamp input pairs is 0.214 V at 0.79 V and 0.195 V at 0.81 V
(limit 0.15 V). Over all these runs the delay is at most 2.29 ns and the noise at most 110 uV.

The drawn comparator passes DRC and LVS, and its planted layout fault is caught, with the verdict
SIGNOFF PASS. In `signoff/adc.toml` the row lines still say "on the schematic", although each run's
`cells.spice` holds the comparator "extracted by Magic"; the bias block and the kit cells around it
are schematics there. The SFDR bench's weight conversions now hold flat input levels, so the
residue read stays under the post's 3.0 LSB guard with margin (at most 2.44 LSB at any corner and
sample) and heavy planted weight errors are measured too (design notes, Sampler). The noise figure is
an estimate from `.noise`, because ngspice has no periodic noise analysis. The power figure adds the
supply and reference power of the converter run with the RTL controller to the supply power of the
synthesised controller, simulated alone on the kit's transistors with the recorded decisions.
Mismatch runs of the dc bench and runs at the crossings of the ranges are in `doc/design_notes.rst`.

## Set-up and use

The project needs, on the machine: ngspice 45 with XSPICE and the Icarus shim, Icarus Verilog,
Yosys with its built-in `read_slang`, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`
(default `/opt/orfs/flow`), Python 3 (`make setup` installs numpy, matplotlib and pytest), KLayout
with its Python module (found through `$PYTHON_EXE`), Magic and Netgen (which signoff runs for LVS
and extraction), GNU make, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), and `signoff`,
the sign-off command of the project. The last line of `signoff run` is its verdict,
and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that everything that failed is listed
in `signoff/pending`.

Two commands do all set-up on a fresh machine:

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, builds the nominal weights, the cosimulation object, the controller harness, the synthesised controller, the SFDR stimulus and the comparator's GDS from source, runs `signoff run` whole on `signoff/adc.toml` and `signoff/comparator.toml` and prints the pending list |
| `make test` | the same, with the unit tests (pytest) run before sign-off; `.ci/run` calls it |
| `make unit` | builds the cosimulation object and the controller harness, then runs the unit tests |
| `make bench BENCH=dc CORNER=typ` | builds from source and runs one bench at one corner (`signoff sim`) on `JOBS` cores; `SAMPLES=N` sets the mismatch samples, and `make help` lists the benches |
| `make flow` | the controller through the stock OpenROAD flow at the slow and fast corners, with its slack, route violations and derate printed (also run by sign-off as the `flow` bench) |
| `make plots LABEL="run"` | the datasheet curves in `doc/` from the run folders of the model and dc benches at typ, slow and fast in `RUN` (default `build/signoff/adc`, as a whole sign-off run leaves it); if any of the six is missing, nothing is written and the missing ones are named |
| `make fit DUMP=path`, `make screen DUMP=path` | the production tester on a dump of raw bit pairs: LMS fit with the weights and delta printed (`OUT=path` writes them), then pass or fail on the delta window, the redundancy of each step from the fitted weights and the predicted SNDR, with the limits printed; exercised on model-part dumps only, by `tests/test_tester.py` |
| `make model-dump OUT=path` | a 40,000-conversion dump of a typical model part with planted weight errors (`SEED=n`, and `GAP=step` for a gap on that step), to try `make fit` and `make screen` without a tester |
| `make dc-mismatch`, `make crossings`, `make vref-wire`, `make scan-dump` | runs outside CI: the dc bench with 5 mismatch samples at each corner, the comparator, sampler and delta benches at the crossings of the ranges, the dc bench with VREF fed through 10 Ohm and 2 nH, and the whole converter in scan mode, which rewrites `tests/cases/scan_dump_typ.txt` |
| `make integration`, `make common-mode` | runs outside CI for the datasheet: the idle current with EN low and the input kick at a tracking start (typ and fast), the synthesised controller's idle current, and the dc bench at typ with the input common mode 50 mV either side of VREF/2 |
| `make linearity`, `make fixed-point` | the model bench at `CORNER` (default typ), then INL, DNL, offset and gain error of its 100 calibrated draws, or the smallest number of fractional bits of the calibration loop within 0.1 dB of floating point (`BITS=10-20`) |
| `make help` | lists the targets |

While designing, one bench at one corner is run with
`signoff sim signoff/adc.toml BENCH --corner typ`.

## Layout of the project

| folder | contents |
|---|---|
| `cells/` | one hand-written SPICE subcircuit per block: `sampler`, `cdac`, `cdac_driver`, `comparator`, `bias`, and `adc_core`, which only instantiates them through its branch and step subcircuits |
| `rtl/` | `adc_ctrl`, the conversion control, and its wrapper for d_cosim |
| `benches/` | ngspice decks of the benches, `converter.inc`, the converter with its controller harness and clock buffer, which every deck with the RTL controller includes, and `crossings.toml`, the configuration of the runs outside CI |
| `layout/` | `comparator.py`, the klayout.db script that draws the comparator from the kit's PCells into `build/layout/comparator.gds` |
| `bidbranch/` | measurement and reconstruction code, the nominal-weight generator and its output, the model (`model.py`), the firmware's calibration loop (`calibration.py`), the model bench, the production tester (`tester.py`) and the flow bench |
| `flow/`, `mk/` | synthesis of the controller onto kit cells, the generator of the controller harness for d_cosim, the stock OpenROAD flow settings, constraints and hooks of the controller, and the make rules of the logic, the flow, the layout and the runs outside CI |
| `signoff/` | `adc.toml` (the converter, kind models), `comparator.toml` (the drawn comparator, kind analog), the locked limits and the pending list |
| `tests/` | pytest tests, logic testbenches, and our own test inputs in `tests/cases/` |
| `doc/` | the datasheet with its curves (made by `make plots`), the design review table, the design notes and the layout plot of the comparator |

## Interface

| port | dir | function |
|---|---|---|
| VINP, VINN | in | differential input, 0.5 V common mode, through the bootstrapped samplers |
| VREF | in | 1.0 V bench reference, sets full scale |
| CLK | in | 16 MHz, 16 cycles per conversion |
| RST_N, EN | in | asynchronous reset; conversions run while EN is high |
| TEST, TEST_SCAN | in | TEST high with TEST_SCAN low forces delta off; with TEST_SCAN high the raw bits are shifted out |
| data_a, data_b [11:0] | out | raw decisions of the last conversion, first decision in bit 11 |
| data_valid | out | one-cycle pulse when data_a and data_b change |
| scan_out, scan_frame | out | 24 raw bits of every second conversion, A first, scan_frame high with the first bit |

A raw decision of 1 means that the input is above the DAC level at that step. The converter output
in LSB is (X_A - delta + X_B)/2, where X is the sum of the decisions taken as +1 and -1 and weighted
by `bidbranch/nominal_weights.json` (generated from the capacitor sizes in `cells/cdac.spice` by
`python3 -m bidbranch.weights`).

## CI

`.ci/run` installs what it uses and runs `make test`, which runs `signoff run` on both
configurations (the comparator's on two cores beside the converter's) with the unit tests on one
more core beside them. Its wall time is printed at the end of the run. On commit `15283dc`, in a
fresh clone on this machine's 8 cores with an empty HOME, it took 2,077 s (35 minutes), against the
30-minute aim, and exited with status 0. 243 unit tests passed, both `signoff/adc.toml` and
`signoff/comparator.toml` ended SIGNOFF PASS, and all four planted faults were caught. The figures
of that run are those of the results table.

The 30-minute aim is out of reach on 8 cores and stands in `signoff/pending` with its attempts. The
locked rows need about 290 core-minutes of simulation, and signoff starts its runs in the order of
the specification's rows, so the power bench starts about 19 minutes in and ends last.
