# Parse and write speed

chalk-table reads a Liberty file into its syntax tree, checks it and writes it back. The plan sets two goals for that path on the kit's hd tt library (`$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib`, 12,841,637 bytes), judged by `make bench`:

| Goal | Limit | Result |
| --- | --- | --- |
| Speed | median of `chalk-table fmt` at most 0.5 times the median of OpenSTA's `read_liberty`, in one run | missed in 3 of 7 runs, ratio 0.477 to 0.572 |
| Memory | peak resident memory of `chalk-table fmt` at most 4 times the file | met, 3.11 times |

The speed goal stays on `signoff/pending` as `chalk:performance:parse` until runs of `make bench` meet it.

## Running the benchmark

    make bench

The target builds the tool and calls `scripts/bench-parse BUILD`. The script makes one untimed run of each tool, then 11 runs of each, alternating the tools and which goes first. Every run is a fresh process. It then runs `chalk-bench-split` 11 times to split chalk-table's time into its steps. The raw rows go to `BUILD/bench-parse-LIBRARY.txt`, and `scripts/bench-parse --judge FILE` judges such a file again. The script exits with 1 when a run fails or a figure cannot be read. A missed goal is printed as `MISSED` and is not an error, because this is a benchmark and not a test.

## What is timed

| Side | Timed | Not timed |
| --- | --- | --- |
| chalk-table | the whole `chalk-table fmt LIB -o OUT` process under GNU time: start-up, read, `validate`, the write to a temporary file, `fsync`, the rename and exit | nothing |
| OpenSTA | `read_liberty` alone, timed with `clock microseconds` inside Tcl (`bench/read_liberty_timed.tcl`) | start-up and exit of `sta` |

The comparison is strict on chalk-table. The start-up and exit of `sta` took 53 to 75 ms, and the `fsync` of the written file 25 to 32 ms (`strace -T`, on the ext4 disk of the build folder). `fmt` leaves its tree to the operating system at exit, so the split's `free` step is not part of the `fmt` time.

## Results

The 7 runs were made with `scripts/bench-parse build` on 2026-12-19 between 23:47 and 23:51 UTC, on the same source. The machine reports 8 processors (`nproc`), `Intel(R) Xeon(R) Processor @ 2.00GHz`, with OpenSTA 3.1.0 and g++ 12.4.0 at -O2.

| Run | `chalk-table fmt`, median | `read_liberty`, median | Ratio |
| --- | --- | --- | --- |
| 1 | 282.4 ms | 494.1 ms | 0.572 |
| 2 | 253.9 ms | 500.5 ms | 0.507 |
| 3 | 329.3 ms | 601.9 ms | 0.547 |
| 4 | 258.4 ms | 531.1 ms | 0.487 |
| 5 | 293.9 ms | 607.7 ms | 0.484 |
| 6 | 335.3 ms | 691.3 ms | 0.485 |
| 7 | 345.1 ms | 723.4 ms | 0.477 |

Peak resident memory was 38.1 MB in every run. The speed of the machine changed between runs, and OpenSTA's time moved more with it than chalk-table's, so the ratio is worst when the machine is fast.

In run 7, the step split of `chalk-bench-split` gave these medians:

| Step | Time |
| --- | --- |
| read (scan, parse, build the tree) | 217.8 ms |
| validate | 61.8 ms |
| write, with `fsync` | 70.3 ms |
| free the tree (not part of `fmt`) | 47.1 ms |

## What was changed for speed

Measured with `valgrind --tool=callgrind` on `chalk-table fmt` of the same file, the work fell from 1,181 million instructions to 779 million:

- The grammar spells out statements, values and argument lists token by token, which saves one reduction for every token.
- The writer copies into a fixed buffer with `memcpy`.
- `validate` walks each number list once, in one pass.
- The scanner keeps only the start of a token and skips the line-end search for tokens that cannot hold one. A string without its closing quote now matches the quote alone, so the scanner no longer records an accepting state on every byte of a string.
- `fmt` no longer frees its tree before exit.

The output of `fmt` is the same byte for byte as that of the build before these changes, compared on the 21 kit libraries and the 13 libraries of `tests/cases` and `tests/cases/roundtrip`. Of the remaining work, the scanner takes about 28 %, the parser and its stack about 25 %, number checking in `validate` 16 % and `malloc` 10 %.

# Characterisation wall time

A characterisation runs one ngspice session a cell, and `--jobs N` runs N sessions at once. The plan's goal is a wall time of at most 1.2 times the larger of two bounds: the analysis time summed over every session and divided by N, and the longest session with its model load. The analysis time is ngspice's own `Total analysis time` of the session (`rusage time`), and a session's wall time runs from its start to its end, the model load included. `chalk-table char` writes both to `runs.log`, and `scripts/char-wall BUILD KIT JOBS` characterises `cells/study.txt` into `BUILD/char-wall/KIT-jobsJOBS`, times it and judges it. `scripts/char-wall --judge RUNS_LOG WALL JOBS` judges a run made another way.

## Results

The runs were made on 2026-12-20 between 07:20 and 07:46 UTC on the 8-processor machine of the parse benchmark, with the seven cells of `cells/study.txt`. Two helpers were building and testing with 2 processors each during the runs, so the load average stood between 3.7 and 8.2.

| Kit | Workers | Run | Wall | Analysis / workers | Longest session | Ratio | Goal |
| --- | --- | --- | --- | --- | --- | --- | --- |
| hd | 8 | `scripts/char-wall build hd 8` | 299.1 s | 79.8 s | 298.8 s (`a2bb2o_1`) | 1.001 | met |
| hdll | 8 | `make full-hdll JOBS=8`, judged with `--judge` | 317.3 s | 83.7 s | 311.4 s (`a2bb2o_1`) | 1.019 | met |
| hd | 2 | `scripts/char-wall build hd 2` | 421.2 s | 320.0 s | 321.7 s (`a2bb2o_1`) | 1.309 | missed |
| hdll | 2 | `scripts/char-wall build hdll 2` | 457.9 s | 346.5 s | 337.7 s (`a2bb2o_1`) | 1.321 | missed |

With 8 workers every cell has its own worker, so the wall time is the longest session. With 2 workers the wall time is close to the sum of the session wall times over 2 (414 s for hd), and each session spends 12 to 60 s outside its analyses. Over the seven hd sessions that is 189 s, against 640 s of analysis. An ngspice run that loads the tt models and a netlist and solves one operating point took 10.8 s on the same machine, so the model loads account for about 75 s of it, and the rest goes to the `meas` and `echo` commands and the parsing of the control blocks. The goal stays on `signoff/pending` as `chalk:performance:char-wall` with the 2-worker figures.
