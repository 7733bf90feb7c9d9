# salientpll

salientpll is a 1 GHz transmit-clock PLL for the serializer of a SKY130 1.8 V serial-link chip. It
is an integer-N charge-pump synthesizer built around a dead-zone-free detection chain: a tristate
phase-frequency detector with a sized reset delay, and a cascoded current-steering pump whose
dummy branch is held at the control voltage by a replica buffer. A 50 MHz reference and a divide
of 18, 20 or 22 give 0.9, 1.0 or 1.1 GHz. The oscillator is a three-stage current-starved ring with
32 switched MIM bands, tuned through a native-NMOS converter that keeps its gain nearly constant over
the control window, and the divider is a TSPC 4/5 prescaler with program and swallow counters. The
control logic (`pll_ctrl`, SystemVerilog) finds the band, sets the pump code from a measured gain,
detects lock and loss of lock, and holds the calibration through standby.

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
```

## Results

The figures below come from the runs of each bench at tt, ss_hot and ff_cold on the committed
sheets, made one bench at a time with `signoff sim` (the datasheet, section 3, names each run).
Schematic figures are taken with junction areas and estimated wire loads, and model figures come
from the loop model on parameters measured from the schematic blocks at the same corner. The
12-sample static phase run was made at ss_hot only.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source | Status |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.3·VDD | ≤ 0.9 GHz | 0.491 | 0.354 | 0.729 | `vco`, schematic | met |
| Highest frequency, band 31 at 0.7·VDD | ≥ 1.1 GHz | 1.458 | 1.162 | 1.894 | `vco`, schematic | met |
| Band overlap | ≥ 5 % | 19.1 | 13.5 | 20.5 | `vco`, schematic | met |
| Ring gain at mid-rail | 250 to 400 MHz/V | 338 | 283 | 329 | `vco`, schematic | met |
| Ring gain departure over the window | ≤ 25 % | 25.1 | 22.4 | 27.5 | `vco`, schematic | not met |
| Loop bandwidth, N = 18 to 22 | 1.75 to 3.25 MHz | 2.44 to 2.70 | not measured | 2.44 to 2.73 | `model`, model | met at tt and ff_cold |
| Phase margin, N = 18 to 22 | ≥ 55° | 66.8 to 67.3 | not measured | 64.7 to 64.8 | `model`, model | met at tt and ff_cold |
| Relock from standby, worst | ≤ 1000 ns | 920 | not measured | 300 | `model`, model | met at tt and ff_cold |
| Random jitter, 10 kHz to 25 MHz | ≤ 12 ps | 8.96 | 11.6 (noise budget alone) | 7.03 | `model`, model (estimate) | met at tt and ff_cold |
| Model against transistors | ≤ 20 % | 30.3 | 23.0 | 29.2 | `loop`, model | not met |
| Static phase error, worst sample | ≤ 60 ps | 21.0 (nominal) | 48.8 (12 samples at 3 vfrac) | 18.5 (nominal) | `pfdcp`, schematic | not run in full |
| Dead-zone gain | 50 to 150 % | 84 to 113 | 108 to 134 | 71 to 146 | `pfdcp`, schematic | met on the runs made |
| Lock, last 10 reference cycles | ≤ 100 ps | 26.2 | 46.4 | 14.8 | `loop`, whole loop on transistors | met |
| Phase error at start | ≥ 1000 ps | 1298 | 1995 | 1326 | `loop`, whole loop on transistors | met |
| Output over reference, less N | ±0.05 | −0.0028 | −0.0031 | −0.0009 | `loop`, whole loop on transistors | met |
| Reference spur | ≤ −35 dBc | −52.8 | −47.9 | −58.8 | `loop`, whole loop on transistors | met |
| Power, buffer loaded | ≤ 14 mW | 4.87 | | | `loop`, whole loop on transistors | met |
| Divider count at lock and at the top clock | exactly N | exact | exact | exact | `divider`, schematic | met |
| Pump up and down match, normal and boosted | ≤ 3 % | 0.47 | 0.51 | 0.55 | `pump`, schematic | met |
| Pump on after enable | ≤ 5 ns | 0.43 | 0.57 | 0.32 | `wake`, schematic | met |
| Logic bench failures | 0 | 1 of 23 cases | | | `logic`, model | not met |
| Logic reset test, unknown outputs | 0 | 0 | | | `logic`, RTL | met |
| Logic flow, routing and slack | see the limits | not built | | | flow | not built |

The model bench stops at ss_hot, because no band reaches 1.1 GHz at the mid-rail preset once the
ring has settled, so the calibration at N = 22 fails. The rows stand in `signoff/pending` with
their figures.

Not built yet: the detector and pump layout (drawn in Magic, extracted and put back in the loop),
the logic's stock OpenROAD flow, and the logic acting in the transistor loop, which runs with its
controls driven from the testbench in the logic's order. Every row not met or not run stands in
`signoff/pending`, and CI prints that list.

![Lock transient at tt](doc/lock_transient.png)

## Tools

The project needs ngspice 45, xschem 3.4, the SKY130A PDK under `$PDK_ROOT` (`/opt/pdk` by default),
Icarus Verilog 13 (`iverilog`, `vvp`), Yosys with its `read_slang` front end, Python 3 with the
packages of `requirements.txt`, GNU make, and the machine's `signoff` command. `signoff` is the
project's sign-off: it runs every bench at the typical, slow and fast corners and holds each figure
to the specification's limits in `signoff/pll.limits.toml`. Only a run whose last line is
`SIGNOFF PASS` is signed off. Rows not met yet are listed, with their reasons, in `signoff/pending`.

## Use

Two commands do all the set-up on a fresh machine. The first runs the typical lock run of the whole
transistor loop and writes its plot to `doc/lock_transient.png`. The second passes the tests.

```
make lock
make test
```

Other targets are listed below.

| Target | Action |
|---|---|
| `make netlists` | Netlists every leaf schematic into `build/xschem/` |
| `make bench BENCH=vco CORNER=ss_hot` | Runs one bench at one corner |
| `make lock CORNER=ff_cold` | Runs the lock run at another corner |
| `make params` | Runs the model bench at tt, ss_hot and ff_cold and copies its parameter files to `tests/cases/` |
| `make noise` | Draws phase noise by source from the model bench's estimate to `doc/phase_noise.png` |
| `make logic` | Runs the logic's self-checking bench and reset test in Icarus (`tb/run.sh`) |
| `make logic-synth` | Synthesises `pll_ctrl` in Yosys and fails on any latch |
| `make crossings` | Runs each block's shortest bench at the crossings of the ranges, into `build/crossings/` |
| `make check` | Runs the whole sign-off, as CI does |

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols |
| `spice/` | `divider.spice` and `pll_core.spice` |
| `benches/` | ngspice testbenches, and bench-only behavioural blocks in `benches/behavioural/` |
| `rtl/` | Control logic `pll_ctrl` and its `fdiv` counter (SystemVerilog) |
| `tb/` | Logic bench, reset test and cold-start harness, with `run.sh` |
| `model/` | Loop model (`pll_model.sv`), characterisation, model and lock runs (`characterise.py`), noise budget, measurements, plots |
| `signoff/` | Sign-off configuration, the copy of the limits, `pending`, `attempts/` |
| `tests/` | Tests of the measurements, with `cases/`, `fixtures/` and planted faults in `faults/` |
| `doc/` | Datasheet, design review, design-failure notes, plots |
