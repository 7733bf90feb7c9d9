# Schematic tables

## 1 Design

The leaf schematics of the bias, filter, detector, pump, divider, oscillator and output buffer cells
are written by Python scripts from device tables. Each script holds the devices of its cells with
their sizes, nets and reasons, and `schematic.py` turns a table into an xschem sheet. Every device
is placed on a grid, each of its pins is tied to its net by a `lab_pin` label, and its reason is
printed beside it. The ports are taken from the cell's symbol in the order of its pins. The symbols
are kept as they stand, and no script writes them.

The scripts need Python 3 and its standard library only.

## 2 Scripts

The following table lists the scripts and the sheets they write.

| Script       | Sheets written                                      |
|--------------|-----------------------------------------------------|
| `bias.py`    | `xschem/bias.sch`                                   |
| `lf.py`      | `xschem/lf.sch`                                     |
| `pfd.py`     | `xschem/pfd.sch`                                    |
| `cp.py`      | `xschem/cp.sch`                                     |
| `divider.py` | `xschem/presc45.sch`, `xschem/pcount.sch`, `xschem/scount.sch` |
| `vco.py`     | `xschem/vco.sch`, `xschem/outbuf.sch`               |

## 3 Use

A size or a net is changed in the table of the script, and the script is run from any folder, for
example `python3 xschem/draw/pfd.py`. The sheets are committed, and nothing in the Makefile or in CI
runs the scripts, so a changed table must be rerun and its sheet committed with it.

Device and net names must stay as they are, because benches probe internal nets by their names and
the planted fault of section 4 edits devices by their names.

## 4 Planted fault

The patch `tests/faults/pfd_no_reset_delay.patch` edits the lines of `xschem/pfd.sch`. Any change to
`pfd.py` that moves those lines will make the patch fail to apply, and the patch must then be made
again with the same change: the two reset-delay inverters are removed, and the gates of `MP_rst_a`
and `MN_rst_a` are tied to `both_b`.
