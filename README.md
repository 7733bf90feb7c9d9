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

RESULTS_TABLE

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
