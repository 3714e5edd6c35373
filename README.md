# ufet-pincap

ufet-pincap characterises our own sky130 twins of six sky130_fd_sc_hd cells and writes Liberty that OpenSTA and Yosys read. We sweep the sky130_fd_pr transistors in ngspice into small-signal tables and predict each input pin's rise and fall capacitance from the indefinite admittance matrix (IAM) of the cell, split into gate, overlap and Miller parts. The prediction is held to our own ngspice transients and AC runs of the same netlists, with the pin charge taken up to the input's 50 percent crossing, and to the kit's shipped tables as a second, looser check. That charge is not the specification's reference, the charge between the slew thresholds, which the written values, mostly the falling ones, miss by up to 34 percent, and values written at that reference put the late timed paths 32 percent out, so that accuracy row is unmet and stands in signoff/pending. doc/method.rst explains the method and doc/results.rst gives the measured figures.

## Use

On a fresh machine, from the project's root:

    make lib     # sets up build/venv and builds the default corner's library (tt_025C_1v80)
    make test    # builds all nine corners, runs pytest, the accuracy gates, the timed paths, the cost step and signoff run

`make lib` characterises all six twins (uf_clkinv_4, uf_nor3_1, uf_a21oi_1, uf_mux2i_1, uf_ebufn_2 and uf_buf_8) and leaves the merged library in build/lib/pincap_tt_025C_1v80.lib. `make test` builds the specification's nine corners (tt, ss and ff at 1.80 V and -55, 25 and 125 C), four steps at a time (`BUILD_JOBS`), writes each corner's library to build/lib/pincap_CORNER.lib, gates every corner and runs the timed paths at tt_025C_1v80, ss_125C_1v80 and ff_n55C_1v80. The -55 C corners lie outside the models' -40 to 125 C, so they are extrapolations, which their libraries and gate reports say. A cell or corner that signoff/pending leaves out is characterised and its models are gated, but it is not written. ss_025C_1v80, tt_n55C_1v80 and ff_n55C_1v80 are left out at present, with the figures they miss. Other corners and cells are chosen with `make lib CORNERS="ss_025C_1v80 ff_025C_1v80" CELLS="uf_clkinv_4"`. Every step is also a subcommand, for example `build/venv/bin/python -m pincap caps --corners tt_025C_1v80 --cells uf_nor3_1`. The long steps (tables, timing, reference) print a line as each ngspice job finishes, with the count done so far.

`make geometry` builds the W by L tables of the three devices (W 0.42 and 2.0 um by L 0.15 and 0.5 um at tt and 25 C) and reports how far a table scaled by W misses a fresh one. CI does not run it.

## Tools

The flow needs these on the PATH, and CI stops with a message when one is missing:

| tool | used for |
|---|---|
| ngspice 45 | device tables, timing tables, reference runs |
| OpenSTA (`sta`) | reading every Liberty written, timed paths |
| Yosys | reading the Liberty and mapping the timed-path designs onto the twins |
| `signoff` | the project's sign-off (`signoff run signoff/pincap.toml`) |

The sky130A kit is read from `$PDK_ROOT`. The Python packages (numpy, scipy, lmfit, liberty-parser, pytest) are installed into build/venv from PyPI (requirements.txt), and all of them are served there. scipy finds the model's switching threshold and lmfit fits the drive line that sizes the timing runs.

## Sign-off

`signoff run signoff/pincap.toml` re-simulates what we wrote and judges it. Only a run whose last line is SIGNOFF PASS is signed off. While anything is open the run ends in SIGNOFF OPEN, and every open item stands in signoff/pending with its reason, which `make test` prints at the end. The locked signoff/pincap.limits.toml holds the specification's corners and bounds and is never edited.

## Layout

| path | holds |
|---|---|
| pincap/ | the Python package, one module a step |
| decks/ | SPICE deck templates |
| cells/ | the generated uf_ netlists, CDL and cells.toml (written by `python -m pincap cells --into cells`) |
| lib/ | a small committed Liberty sample |
| signoff/ | the sign-off configuration, its locked limits and the pending list |
| designs/ | the small designs of the timed-path gate, and their setups (NAME.SETUP.sdc: input slews, loads and case analysis) |
| tests/ | pytest files, tests/cases/ (our inputs), tests/fixtures/ (files from elsewhere), tests/faults/ (planted bugs) |
| doc/ | the method, the results and the design review |
