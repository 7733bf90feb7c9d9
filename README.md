# salientpll

salientpll is a 1 GHz transmit-clock PLL for the serializer of a SKY130 1.8 V serial-link chip. It
is an integer-N charge-pump synthesizer built around a dead-zone-free detection chain: a tristate
phase-frequency detector with a sized reset delay, and a cascoded current-steering pump whose
dummy branch is held at the control voltage by a replica buffer. A 50 MHz reference and a divide
of 18, 20 or 22 give 0.9, 1.0 or 1.1 GHz. The oscillator is a three-stage current-starved ring with
32 switched MIM bands, tuned through a native-NMOS converter that keeps its gain nearly constant over
the control window, and the divider is a TSPC 4/5 prescaler with program and swallow counters. The
control logic (`pll_ctrl`, SystemVerilog) finds the band, sets the pump code from a measured gain,
detects lock and loss of lock, and holds the calibration through standby. For 36 reference cycles
after a wake the pump runs at four times its current and the filter keeps R/2.75 in the loop.

```
 ref 50 MHz ─►┌─────┐ up,dn ┌──────┐ vctl ┌────┐      ┌─────────┐ ck ┌────────┐ out
        ┌────►│ pfd │──────►│  cp  │─────►│ lf │─────►│   vco   │───►│ outbuf │──► 100 fF
        │fdiv └─────┘       └──▲───┘      └────┘      └────┬────┘    └────────┘
        │                      │ ibias  ┌──────┐           │ ck
        │                      └────────│ bias │──ibias──► │
        │                               └──────┘    ┌──────▼──────┐
        │                                           │ presc45     │◄── mc ──┐
        │                                           └──────┬──────┘         │
        │                                              pck ▼                │
        │                                     ┌────────┐       ┌────────┐   │
        └─────────────────────────────────────│ pcount │─load─►│ scount │───┘
                                              └────────┘       └────────┘
 ref, fdiv ─►┌──────────┐ band, icp, preset, boost, en_vco, en_cp, en_pfd, rst_div, p, s
 registers ◄►│ pll_ctrl │──────────────────────────────────────────────────► analog core
             └──────────┘ lock, lol, cal_fail ─►
```

## Results

The figures below come from the sign-off run of `.ci/run` on a clean clone of revision `240deca`
(the datasheet, section 3, names each bench and gives every row). The detector and pump are drawn in
Magic, and every bench that holds them runs their extracted layouts (capacitance only), marked
"extracted". The other blocks are schematics with junction areas and estimated wire loads, and
model figures come from the loop model on parameters measured from those netlists at the same
corner in the same run. The loop's run (`signoff/pll.toml`) ended `SIGNOFF OPEN`, because every
check that failed stands in `signoff/pending`, and the drawn blocks' run (`signoff/pfdcp.toml`:
DRC, LVS and the static phase row) ended `SIGNOFF PASS`. The whole of `.ci/run` took 1609 s on
eight cores, and 1716 s on `b5423d2`, whose model bench runs more ring rows, with the same figures.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.3·VDD | ≤ 0.9 GHz | 0.494 | 0.358 | 0.734 | `vco`, schematic | met |
| Highest frequency, band 31 at 0.7·VDD | ≥ 1.1 GHz | 1.520 | 1.217 | 1.965 | `vco`, schematic | met |
| Band overlap | ≥ 5 % | 18.8 | 13.0 | 20.3 | `vco`, schematic | met |
| Band 31 at 0.5·VDD, settled | ≥ 1.067 GHz | 1.384 | 1.127 | 1.790 | `vco`, schematic | met |
| Ring gain at mid-rail | 250 to 400 MHz/V | 339 | 283 | 336 | `vco`, schematic | met |
| Ring gain departure over the window | ≤ 25 % | 25.1 | 22.2 | 27.5 | `vco`, schematic | not met at tt and ff_cold, pending |
| Loop bandwidth, N = 18 to 22 | 1.75 to 3.25 MHz | 2.40 to 2.62 | 2.26 to 2.74 | 2.35 to 2.63 | `model`, model | met |
| Phase margin, N = 18 to 22 | ≥ 55° | 66.7 to 67.1 | 67.2 to 68.7 | 64.5 to 64.7 | `model`, model | met |
| Relock from standby, lock points over the window | ≤ 1000 ns | 1424 | 1884 | 884 | `model`, model | not met at tt and ss_hot (lock at 0.7·VDD), pending |
| Random jitter, 10 kHz to 25 MHz | ≤ 12 ps | 9.49 | 11.04 | 7.78 | `model`, model (estimate) | met at the three corners, not met at the ss, 1.71 V, −40 °C crossing (14.9 ps, estimate, datasheet section 9), pending |
| Random jitter, stretch | ≤ 9 ps | 9.49 | 11.04 | 7.78 | `model`, model (estimate) | not met at tt and ss_hot (stretch) |
| Model against transistors | ≤ 20 % | 34.5 | 9.6 | 31.6 | `loop`, model | not met at tt and ff_cold, pending |
| Static phase error, worst of 12 samples | ≤ 60 ps | 42.4 | 58.8 | 37.5 | `pfdcp`, extracted | met at the three corners for the sign-off's draw of 12 samples, not met at the ss, 1.71 V, −40 °C crossing (61.0 ps, datasheet section 9), pending |
| Dead-zone gain | 50 to 150 % | 106 to 115 | 109 to 116 | 102 to 108 | `pfdcp`, extracted | met |
| Static phase error in boost, nominal | ≤ 60 ps | 34.5 | 44.4 | 34.0 | `pfdcp_boost`, extracted | met |
| Dead-zone gain in boost | 50 to 150 % | 104 to 112 | 105 to 118 | 103 to 112 | `pfdcp_boost`, extracted | met |
| Lock, last 10 reference cycles | ≤ 100 ps | 11.2 | 29.3 | 2.7 | `loop`, whole loop on transistors with `pll_ctrl`, extracted | met |
| Phase error at start | ≥ 1000 ps | 1200 | 1201 | 1200 | `loop`, whole loop on transistors with `pll_ctrl`, extracted | met |
| Output over reference, less N | ±0.05 | 0.0000 | 0.0001 | 0.0000 | `loop`, whole loop on transistors with `pll_ctrl`, extracted | met |
| Reference spur | ≤ −35 dBc | −62.0 | −52.0 | −66.0 | `loop`, whole loop on transistors with `pll_ctrl`, extracted | met |
| Power, buffer loaded | ≤ 14 mW | 6.16 | | | `loop`, whole loop on transistors with `pll_ctrl`, extracted | met |
| Divider count at lock and at the top clock | exactly N | exact | exact | exact | `divider`, schematic | met |
| Boosted filter R over R | 0.345 to 0.385 | 0.364 | 0.366 | 0.363 | `lf`, schematic | met |
| Pump up and down match, normal and boosted | ≤ 3 % | 0.50 | 0.95 | 0.55 | `pump`, extracted | met |
| Pump on after enable | ≤ 5 ns | 1.07 | 1.40 | 0.86 | `wake`, extracted | met |
| Logic bench failures | 0 | 0 of 35 cases, 3 listed misses | | | `logic`, model | met |
| Logic reset test, unknown outputs | 0 | 0 | | | `logic`, RTL | met |
| Logic flow: routing violations; setup and hold slack at the slow, slow and cold, and fast views, 5% derate | 0; ≥ 0 ns | 0; 1.394 and 0.626 (slow), 1.280 and 0.643 (slow and cold), 1.806 and 0.156 (fast) | | | `flow`, routed logic | met |
| Wake run's Newton iterations (goal) | ≤ 295000 | 269949 | 249293 | 294284 | `loop`, extracted | met |
| Detector and pump DRC and LVS | 0 errors, match | pass | | | `signoff/pfdcp.toml`, layout | met |

The static phase figures assume `ref` driven by a CMOS inverter next to the core, as the pfdcp
bench drives it. A slower `ref` edge at the pin makes `fdiv` later and adds to the static phase
error (datasheet, section 3). `cal_fail` does not stop the calibration, and the loop closes in the
kept band, so `lock` and `lol` tell whether the part runs (datasheet, section 5).

The drawn detector is 1405 µm² and the pump 51273 µm² (datasheet, section 4.8).

![Charge pump layout](doc/layout_cp.png)

The wake run of the loop bench is sequenced by `pll_ctrl` itself, running in Icarus inside ngspice
(`d_cosim`). Every row not met stands in `signoff/pending` with its best figure, and CI prints that
list. Each has at least three recorded attempts and an analysis in `signoff/attempts/`. The stretch
row gates nothing.

![Wake to lock at tt, N = 18, band 17, sequenced by pll_ctrl, loop bench with the extracted detector and pump](doc/lock_transient.png)

## Tools

The project needs the tools below on the `PATH`. CI (`.ci/run`) stops if any of the first nine is
missing.

| Tool | Version used | Used for |
|---|---|---|
| ngspice | 45 | Every bench |
| xschem | 3.4 | Netlists of the leaf schematics |
| Magic | 8.3 | Layout, DRC and extraction of the detector and pump |
| netgen | 1.5 | LVS of the detector and pump |
| KLayout | 0.30 | The kit's DRC deck and the layout plots |
| Icarus Verilog (`iverilog`, `vvp`) | 13 | Logic bench, reset test and loop model |
| OpenROAD, with OpenROAD-flow-scripts in `$FLOW_HOME` | 26Q2 | The logic's stock flow (`make flow`) |
| Yosys with `read_slang` | 0.69 | The logic's synthesis in the flow, `make logic-synth` |
| `signoff` | the machine's | The project's sign-off |
| Python 3 with `requirements.txt` | 3.11 | Measurements, model runs, plots and tests |
| GNU make, `patch` | | Build, and the planted faults |

The SKY130A PDK must be under `$PDK_ROOT` (`/opt/pdk` by default).

`signoff` is the project's sign-off. It runs every bench at the typical, slow and fast corners and
holds each figure to the specification's limits in `signoff/pll.limits.toml` (the loop,
`signoff/pll.toml`) and `signoff/pfdcp.limits.toml` (the drawn detector and pump,
`signoff/pfdcp.toml`, with DRC and LVS). Only a run whose last line is `SIGNOFF PASS` is signed off.
A last line of `SIGNOFF OPEN` means that every check that failed stands in `signoff/pending`, which
lists each row not met or not built with its reason.

## Use

On a fresh clone the first command below builds all that the lock run needs (the Python
environment in `build/venv`, the leaf netlists, and the drawn detector and pump with their
extraction) and wakes the whole transistor loop from standby at tt, with `pll_ctrl` sequencing it.
It prints its progress every 30 s, prints the loop bench's rows when it ends, and draws the wake to
`build/lock_transient.tt.png`. The second runs the tests, as CI does.

```
make lock
make test
```

The lock run takes about 20 to 30 minutes of one core, and the tests a few minutes. The other
targets are listed below.

| Target | Action |
|---|---|
| `make venv` | Builds the Python environment in `build/venv` from `requirements.txt` |
| `make all` | Netlists every leaf schematic into `build/xschem/`, and builds and extracts the drawn blocks |
| `make test` | Runs the tests in `tests/` with pytest |
| `make lock` | Builds what it needs, runs the transistor lock run at tt (or `CORNER=ss_hot`, `CORNER=ff_cold`) and draws it to `build/lock_transient.<corner>.png` |
| `make lock-doc` | Runs the lock run at tt and draws it to `doc/lock_transient.png` for the datasheet |
| `make netlists` | Netlists every leaf schematic into `build/xschem/` |
| `make bench BENCH=vco CORNER=ss_hot` | Runs one bench at one corner |
| `make params` | Runs the model bench at tt, ss_hot and ff_cold and copies its parameter files to `tests/cases/` |
| `make boost-sweep` | Runs the loop model's relock from standby over boost lengths on the files of `make params`, into `doc/boost_sweep.txt` |
| `make relock-window` | Runs the loop model's relock from standby with the held band's lock point moved across the control window, at every N and start sign, on the files of `make params`, into `doc/relock_window.txt` |
| `make pfdcp-wires` | Runs the detector-and-pump bench at ss_hot with its 12 samples, on the drawn detector alone and with 2 fF more on one output pair than the other, into `build/pfdcp_wires/` |
| `make layout` | Builds the drawn detector and pump from their Magic scripts in `layout/` into `build/layout/` |
| `make extract` | Writes the capacitance-only extraction of each drawn block, which the sign-off simulates, into `build/layout/` |
| `make layout-plots` | Draws each drawn block to `doc/layout_<cell>.png` with the klayout module of `$PYTHON_EXE` |
| `make noise` | Draws phase noise by source from the model bench's estimate to `doc/phase_noise.png` |
| `make logic` | Runs the logic's self-checking bench and reset test in Icarus (`tb/run.sh`) |
| `make logic-synth` | Synthesises `pll_ctrl` in Yosys and fails on any latch |
| `make flow` | Takes `pll_ctrl` through the stock OpenROAD flow on sky130hd (`flow/run.sh`) into `build/flow/`, and prints its routing violations and slacks |
| `make pfdcp-boost` | Runs the sign-off's boosted detector-and-pump bench (`pfdcp_boost`) alone at every corner and lists both pump codes of each run |
| `make crossings` | Runs each block's shortest bench and the model bench at the crossings of the ranges, into `build/crossings/` |
| `make check` | Runs the sign-off of `signoff/pll.toml` (`CONFIG=signoff/pfdcp.toml` for the drawn blocks). CI runs both |

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols |
| `spice/` | `divider.spice` and `pll_core.spice` |
| `benches/` | ngspice testbenches, and bench-only behavioural blocks in `benches/behavioural/` |
| `rtl/` | Control logic `pll_ctrl` and its `fdiv` counter (SystemVerilog) |
| `flow/` | Stock OpenROAD flow of `pll_ctrl`: its configuration, constraints, script and report reader |
| `tb/` | Logic bench, reset test and cold-start harness, with `run.sh` |
| `model/` | Loop model (`pll_model.sv`), the model and loop benches' entry points (`characterise.py`) with their job runner, block tables, calibration rule, model runs and transistor wake run, noise budget, measurements, plots |
| `layout/` | Magic Tcl scripts of the detector and pump, and the script that draws them to PNG |
| `signoff/` | Sign-off configurations, the copies of the limits, `pending`, `attempts/` |
| `tests/` | Tests of the measurements, with `cases/`, `fixtures/` and planted faults in `faults/` |
| `doc/` | Datasheet, design review, design-failure notes, plots |
