# chalk-table

chalk-table is a C++ Liberty toolkit with an ngspice characteriser built on it. The library (`libchalk`) holds a Liberty syntax tree that keeps every group, attribute, `define` and comment in file order, with each number kept as the token that was read. The command `chalk-table` reads, writes and characterises Liberty files.

The characteriser answers one question: how much static timing gains when input pin capacitance is written as separate rise and fall values, with the Miller part explicit, instead of one number per pin. It works on cells of `sky130_fd_sc_hd` and their twins in `sky130_fd_sc_hdll`, and every number it writes comes from its own ngspice runs.

## Commands

Build the tool, extract the netlists, characterise every listed cell of both kits at tt and write `lib/hd/tt_025C_1v80.lib` and `lib/hdll/tt_025C_1v80.lib`, their timing views under `lib/KIT/timing/` (the files to time with in OpenSTA) and `reports/path.md`:

    make libs

Run the tests (the CI sample is characterised afresh, then the unit tests, the own checks, the timed path and sign-off run):

    make check

Both commands first run `scripts/install-packages`, which installs with `apt-get` the Debian packages of `scripts/packages.txt` that are missing. Run them as root on a fresh machine. Without root a missing package stops the command, with a message that names it and the `apt-get` line to run. `.ci/run` installs the same packages and calls `make check`, which prints the time of each stage.

Two more targets stand outside CI. `make fuzz` fuzzes the Liberty reader and writer with libFuzzer for a fixed count of runs from a fixed seed (it needs Debian's `clang`), and `make bench` times parsing and writing the hd tt library against OpenSTA's `read_liberty` (`reports/performance.md`).

## What you need

| Tool | Used for |
| --- | --- |
| cmake, g++, make, flex, bison, Boost (headers and program options), zlib, GoogleTest, ccache | building `chalk-table` and its tests; `scripts/install-packages` installs them from Debian (`cmake g++ make flex bison libboost-dev libboost-program-options-dev zlib1g-dev libgtest-dev ccache`) |
| ngspice | every simulation |
| OpenSTA (`sta`) and Yosys | reading every written Liberty file |
| `signoff` | the project's sign-off: extraction of the netlists and the judgement of every written library |
| `$PDK_ROOT` | sky130A with `sky130_fd_sc_hd`, and `sky130_fd_sc_hdll` |

Only a run of `signoff run` whose last line is `SIGNOFF PASS` is signed off. A last line of `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`, which lists every requirement, cell, corner and fault not built yet.

The user guide is `doc/user_guide.rst`, and the design review table is `doc/design_review.rst`.
