# salientpll

salientpll is a 1 GHz transmit-clock PLL for the serializer of a SKY130 1.8 V serial-link chip. It
is an integer-N charge-pump synthesizer built around a dead-zone-free detection chain: a tristate
phase-frequency detector with a sized reset delay, and a cascoded current-steering pump whose
dummy branch is held at the control voltage by a replica buffer. A 50 MHz reference and a divide
of 18, 20 or 22 give 0.9, 1.0 or 1.1 GHz. The oscillator is a three-stage current-starved ring with
32 switched MIM bands, and the divider is a TSPC 4/5 prescaler with program and swallow counters.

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

The figures below come from one `make check` (`signoff run signoff/pll.toml`) on the schematic
netlists, with junction areas and estimated wire loads. The static phase error is the worst of 12
fixed-seed mismatch samples at three control voltages. The datasheet (`doc/datasheet.rst`) gives
every row, the loop parameters and the runs outside CI.

| Row | Limit | tt | ss_hot | ff_cold | Bench, source |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at 0.3·VDD | ≤ 0.9 GHz | 0.570 | 0.404 | 0.822 | `vco`, schematic |
| Highest frequency, band 31 at 0.7·VDD | ≥ 1.1 GHz | 1.534 | 1.196 | 1.992 | `vco`, schematic |
| Band overlap | ≥ 5 % | 12.1 | 10.3 | 13.2 | `vco`, schematic |
| Static phase error, 12 samples | ≤ 60 ps | 35.0 | 52.2 | 27.2 | `pfdcp`, schematic |
| Dead-zone gain | 50 to 150 % | 108 to 125 | 106 to 127 | 113 to 128 | `pfdcp`, schematic |
| Lock, last 10 reference cycles | ≤ 100 ps | 25.8 | 57.1 | 4.4 | `loop`, whole loop on transistors |
| Phase error at start | ≥ 1000 ps | 1309 | 1298 | 1320 | `loop`, whole loop on transistors |
| Reference spur | ≤ −35 dBc | −62.5 | −57.6 | −70.0 | `loop`, whole loop on transistors |
| Power, buffer loaded | ≤ 14 mW | 2.73 | | | `loop`, whole loop on transistors |
| Crossover at N = 20 | 1.75 to 3.25 MHz | 2.49 | 2.49 | 2.52 | `loop`, from measured blocks (the model row is pending) |
| Phase margin at N = 20 | ≥ 55° | 57.5 | 55.9 | 57.3 | `loop`, from measured blocks (the model row is pending) |

Relock from standby, random jitter, the model's agreement with the transistors, the control logic
and its flow are not built yet. They stand in `signoff/pending`, and CI prints that list.

![Lock transient at tt](doc/lock_transient.png)

## Tools

The project needs ngspice 45, xschem 3.4, the SKY130A PDK under `$PDK_ROOT` (`/opt/pdk` by
default), Python 3 with the packages of `requirements.txt`, GNU make, and the machine's `signoff`
command. `signoff` is the project's sign-off: it runs every bench at the typical, slow and fast
corners and holds each figure to the specification's limits in `signoff/pll.limits.toml`. Only a
run whose last line is `SIGNOFF PASS` is signed off. Rows not met yet are listed, with their
reasons, in `signoff/pending`.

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
| `make check` | Runs the whole sign-off, as CI does |

## Repository

| Folder | Contents |
|---|---|
| `xschem/` | Leaf schematics and symbols |
| `spice/` | `divider.spice` and `pll_core.spice` |
| `benches/` | ngspice testbenches, and bench-only behavioural blocks in `benches/behavioural/` |
| `model/` | Characterisation and lock run (`characterise.py`), measurements, plots |
| `signoff/` | Sign-off configuration, the copy of the limits, `pending`, `attempts/` |
| `tests/` | Tests of the measurements, with `cases/`, `fixtures/` and planted faults in `faults/` |
| `doc/` | Datasheet, design review, design-failure notes, plots |
