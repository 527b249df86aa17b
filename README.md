# flash4

flash4 is a 4-bit, 200 MS/s flash quantizer on IHP SG13G2 (sg13_lv devices only), the coarse
stage of an ultrasound receive ADC. Its fifteen comparators have no resistor ladder. Each one
embeds its threshold in the input stage of a clocked latch, where 7 signal units and 7 reference
units a side share one tail. M = |k-8| of the reference units of comparator k take a 350 mV
reference with the sign of k-8, the rest sit at the common mode, so the threshold is M/7 of
350 mV. The fifteen cells differ only in metal.

```
 VINP,VINN,VCMI ─┐         SP,SN ┌──────────────────────┐ T[15:1]P/N ┌──────────┐ THERM[14:0] ┌──────────┐
 REFP,REFN ──────┼ track_hold RP,RN┤ comparator_array     ├───────────┤ sr_latch ├─────────────┤ encoder  ├─ D[3:0]
 VCM ────────────┘ (5 nets)   CM ┤ 15 metal-programmed  │           │  x15     │             │ (d_cosim)│
                  ▲              └──────────▲───────────┘           └──────────┘             └────▲─────┘
 CLK ── clock_buffer ── PH1E,PH1,PH2,bootstrap phases ┘ CLKC                                 CLKD ┘
```

The datasheet is doc/datasheet.rst, the review of the plan doc/design_review.rst and the design
failures met on the way doc/failures.rst.

## 1 Results

The figures of every row, at each corner and with their mismatch statistics, are in section 4
of the datasheet, each with the run that made it. The comparator and the fifteen-cell array are
drawn (layout/, signoff/comparator.toml), but the quantizer's rows still simulate the
comparator's schematic (signoff/pending, layout_in_rows); the array's straps enter every front-end
bench with their extracted loads. Figures from the model say so. Rows not yet met are listed with
their figures and reasons in signoff/pending, which CI prints. The table below gives only the
state of each row in the last whole sign-off run.

| row | limit | corners | state |
|---|---|---|---|
| offset_sigma | at most 4 mV, 24 samples | tt, ss, ff | open |
| threshold_01 to threshold_15 | within 25 mV, mean plus 3 sigma of 24 samples | ss, ff | open |
| decision_time | at most 1.6 ns | ss, 0 and 85 C | met (schematic) |
| codes_present, monotonic | 16 codes, 0 reversals | tt, ss, ff | met |
| dnl, function_typical | at most 0.5 LSB, 16 codes | tt | met |
| power | at most 3 mW | tt | open |
| enob | at least 3.6 bit, 24 samples (model) | ss | open |
| model_agreement | at most 0.15 LSB | tt, ss, ff | open |
| input_noise, energy | stretch rows | tt, ss, ff | printed |
| encoder_failures, encoder_reset_unknowns | 0 | logic | met |
| flow slacks and violations | no negative slack, 5 % derate, 0 violations | flow | met |
| hold_gain_error, offset_nominal (own rows) | within 11 mV and 8 mV | tt, ss, ff | met |
| comparator.toml: drc, lvs, pex, offset_nominal on the extraction | 0 errors, match, within 8 mV | tt, ss, ff | met |

## 2 Use

The project needs the tools named in section 3, among them `signoff`, the project's sign-off
command. Its last line decides: only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
everything that failed is on the pending list.

On a fresh machine, from the root of a clone:

```
make conversion      # the whole converter on a 64-sample ramp at the typical corner
make check           # pytest, then signoff run on signoff/comparator.toml and signoff/flash4.toml
```

`make bench BENCH=NAME CORNER=tt|ss|ff` runs one bench of signoff/flash4.toml at the nominal
point of one corner. Outside CI, `make corners` runs the thresholds and model benches with 24
mismatch samples at tt, ss and ff, `make crossings` the shortest bench of each block at the
crossings of the specification's ranges (doc/crossings.txt), and `make pin-ends` the thresholds
at the ends of the pin impedance ranges (doc/pin_ends.txt). `make layout` draws the comparator
and the array into build/layout and measures two of the kit's rules on them. Clock, levels and
pin impedances of every bench are in benches/conditions.spice. `.ci/run` is what CI runs: it installs the Python packages
and the Debian packages it needs, checks that ngspice's shared library loads, prints
signoff/pending and calls `make check`.

The last whole CI run on a clean clone with an empty HOME (commit 2f04269) took 61 minutes on
8 cores and ended in SIGNOFF PASS for signoff/comparator.toml and SIGNOFF OPEN for
signoff/flash4.toml, against the 60 minutes that the project allows itself (signoff/pending,
ci_time). Its simulations took about 450 CPU-minutes. The table gives each bench's runs and
CPU time in that run, from the first to the last file of each run folder, summed over its folders.
The threshold search is one transient a sample and printed 94 cycles a sample on average at ss
and 91 at ff (at most 115 and 105). The decision bench is one transient of 42 cycles a
temperature.

| bench | runs | CPU minutes |
|---|---|---|
| thresholds | 48 | 299 |
| model | 27 | 59 |
| offset | 75 | 26 |
| ramp64 | 3 | 26 |
| decision | 2 | 18 |
| ramp128 | 1 | 17 |
| energy, noise, hold_gains | 7 | 3 |
| encoder, flow | 2 | 1 |
| comparator.toml (drc, lvs, pex, offset on the extraction, layout fault) | | 2 |

## 3 Tools

| tool | use |
|---|---|
| signoff | sign-off of every configuration in signoff/ (required) |
| ngspice 45 with OSDI PSP | every bench |
| Icarus Verilog 13 | encoder benches and the d_cosim image of the encoder |
| Yosys, OpenROAD with OpenROAD-flow-scripts | the encoder's flow on sg13g2_stdcell |
| Python 3.11 with NumPy, pytest, Matplotlib, gdstk | measurements, model, tests, layout; the threshold search drives ngspice's shared library through ctypes |
| KLayout, Magic, Netgen | DRC, extraction and LVS of the drawn comparator and array, run by signoff |
| IHP SG13G2 PDK in PDK_ROOT | models and standard cells |

## 4 Layout

| path | contents |
|---|---|
| cells/ | hand-written ngspice subcircuits, one block a file; front_end.spice joins the clock buffer, the track-and-hold and the array on its buses |
| layout/ | gdstk script of the comparator and the array, the own rule check, the drawn comparator's bench, the layout pictures |
| rtl/ | encoder and its d_cosim wrapper (SystemVerilog) |
| benches/ | ngspice decks and the command benches of sign-off |
| model/ | behavioural model of the quantizer and of the encoder |
| sizing/ | gm/ID and delay tables and their generators, corner runs outside sign-off |
| tb/, flow/ | encoder testbenches and its OpenROAD flow |
| signoff/ | sign-off configuration, the copy of the locked limits, the pending list |
| tests/ | pytest of every measurement the project writes, cases and planted faults |
