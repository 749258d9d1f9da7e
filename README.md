# CRAWL

CRAWL is a small library of thick-oxide standard cells for the always-on part of a 3.3 V wake-up
timer on IHP SG13G2. Its cells use only `sg13_hv_nmos` and `sg13_hv_pmos`, sit on the library's
own row template (site `crawl_hv`, 0.48 um by 5.04 um), and are judged as a library designer
would judge them: clean in the kit's DRC and LVS, working after extraction, abutting, and routing
in a real block. The datasheet is `doc/datasheet.rst`.

## Build and test

You need two commands, run from the repository's root as root on a Debian machine with the IHP
SG13G2 kit under `$PDK_ROOT`:

| Command | What it does |
| --- | --- |
| `make` | installs the Debian and Python packages that are missing, builds the placer and places every cell's transistors into `build/place/`, draws every built cell into `build/gds/`, writes its LEF into `build/lef/`, extracts it into `build/extracted/`, characterises it into `build/lib/`, writes the Verilog view into `build/verilog/`, and places and routes the block `crawl_waitline` into `build/block/` |
| `make check` | builds as `make` does, runs the unit tests, prints the open items, and runs `signoff run signoff/crawl.toml` |

Each step prints its time. `.ci/run` runs `make check` on a clean clone, as CI does.

Two more targets serve you while you work. `make views` copies the rebuilt placements, LEF,
Liberty and Verilog views over the committed ones in `cells/`, `lef/`, `lib/` and `verilog/`,
which `signoff run` compares with the rebuilt ones. `make doc` draws the datasheet's pictures of
the abutted cells and the routed block, writes its comparison with the kit's own cells, runs the
leakage-per-delay study into `doc/leakage.rst` and `doc/leakage.svg`, and writes the placer's report
`doc/placer.rst`. `make block` places and routes `crawl_waitline` alone. `python3 -m study.sizing`
runs the sizing sweep of `crawl_dly4_1` into `doc/dly4_sizing.rst`, which the datasheet explains.
`make placer-study` runs the placer's benchmark, which takes about half an hour on one core. It enumerates the
six-by-six case `mux2` into `tests/cases/placer/mux2.enumerated`, which the tests compare with the
solver, and writes the scaling table `doc/placer_scaling.rst`, which `doc/placer.rst` includes.
Neither `make check` nor `make doc` runs it. `make ramp-study` runs the supply ramp study of
`crawl_bsinv_1`, which takes about half an hour on seven workers, and writes `doc/bsinv_ramp.rst`,
from which the datasheet takes the fastest ramps that it allows. Neither `make check` nor
`make doc` runs that either.

## Sign-off

The project needs the `signoff` command, which is installed on the build machine and is not part
of this repository. `signoff run signoff/crawl.toml` judges everything that the specification
asks of the library. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends
SIGNOFF OPEN has failed only on items that `signoff/pending` lists, one row each with its
reason. That list holds every cell, view, corner, specification row and planted fault that is
not built or not met yet, so no release is made while it holds a row.

`signoff/crawl.limits.toml` is the specification's locked part. You copy it in unchanged and
never edit it.

## What the build uses

| Tool or package | Used for |
| --- | --- |
| z3's C++ API from Debian's `libz3-dev`, with `cmake` and `g++` | the transistor placer in `placer/` |
| KLayout's Python module `klayout.db` | drawing the cells, writing their LEF and writing the block's GDS |
| KLayout (`klayout -zz`) | the datasheet's pictures |
| OpenROAD (`openroad`) | placing and routing the block `crawl_waitline` |
| ngspice with the kit's models | characterisation and the review decks |
| Magic and netgen, through `signoff` | extraction and LVS |
| `liberty-parser` from PyPI, installed by `make setup` with Debian's `python3-pip` | reading Liberty files in the Verilog writer, the kit comparison and the tests |
| Icarus Verilog (`iverilog`, `vvp`) | simulating the Verilog view in the unit tests |
| Debian's `python3-pytest` | the unit tests |

## Folders

| Folder | Contents |
| --- | --- |
| `cells/NAME/` | each cell's schematic, placement and wiring script |
| `placer/` | the transistor placer and its enumerator, in C++ |
| `layout/` | row template, cell generator, LEF writer, schematic rule check |
| `charz/` | characteriser, Liberty and Verilog writers, comparison with the kit's own cells |
| `study/` | leakage-per-delay study of the delay cells, its sign-off bench and its report writer, the bootstrapped inverter's sign-off bench and supply ramp study, the placer's scaling study, and the review decks in `study/review/` |
| `lef/`, `lib/`, `verilog/` | committed LEF, Liberty and Verilog views, compared with the rebuilt ones |
| `block/` | the routed block `crawl_waitline`, its OpenROAD script and its GDS writer |
| `signoff/` | sign-off configuration, locked limits, open items |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `doc/` | datasheet, leakage report, supply ramp report of the bootstrapped inverter, placer report with its scaling table, and design review table |
