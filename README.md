# fanos

fanos measures how far random-telegraph-noise (RTN) threshold shifts widen the clock-to-Q delay and the setup time of sky130_fd_sc_hd sequential cells at automotive temperatures, and writes the result as Liberty that OpenSTA and Yosys read. It answers one question for a timing engineer: by how much, in mean and in sigma, does RTN move each arc of a cell at a given corner, and which estimation method can sign-off trust for it.

## 1. Design

Every figure comes from fanos's own ngspice runs on the kit layout with RC extraction, except the ring runs of the three flip-flops, which ran on C-only extraction (section 6.7). ngspice 45 runs in batch mode and writes binary raw files, and every crossing, delay, slew and charge is read from them by the project's NumPy reader. Three methods run on the same cells, shift model and random draws. The first two are built for the cells of the library, and the third for all six sequential cells. Setup, hold, recovery and removal are found by bisection with a criterion for each constraint arc, so far for dlxtn_1 and dfrtp_1 (section 6.9).

| Method | What it does | State |
|---|---|---|
| 1, linear sensitivity | k of every transistor on every arc by finite differences of 10 mV, then the exact mean and sigma of the delay shift and the moment-matched lognormal (equations 7 and 8 of the RTN ring-oscillator paper, generalised) | built |
| 2, Monte Carlo | one deck a sample at the reference point, every arc measured, shifts drawn per transistor | built |
| 3, heterogeneous ring | the cell's path as one stage of an inv_1 ring, or for a flip-flop a toggle loop, the stage pair of equation 1 against a direct transient, frequency from periods and from the counter ratio, and the stage's delay shift by equation 3 over the Monte Carlo samples | built; the flip-flops' pairs miss, section 6.7 |

Each deck includes a model file generated for its cell from the kit's ss section by `fanos.models`. It keeps the section's parameters and options in their order and only the device subcircuits and size bins that the cell's transistors reach (for dlxtn_1, 6 of the section's model cards). A transient of each cell gives a raw file whose data is bit-identical to one from the whole section (tests/test_models.py). Every deck sets reltol = 1e-4 and trtol = 0.5, and takes its maximum step from the cell's output edges (section 6.5).

Each transistor's threshold shift is a DC source in series with its gate, VSH_ followed by the transistor's name, which lowers an nMOS gate and raises a pMOS gate by the shift. A trapped charge moves the flat-band voltage, so the channel behaves as the unshifted device at the shifted gate voltage, vertical field included. The decks of both methods hold no delvto.

The source is proven against a delvto of the same size on the kit's inner BSIM4 device, which is the reference and nothing more. On the kit's own cards the two routes differ by 0.17% to 3.03% in drain current at 30 mV and 125 C, because the cards use mobmod = 0. Its mobility term is built from the vertical field (Vgsteff + 2 Vth)/toxe, which a delvto raises and the series source does not. With ua, ub and uc and their length, width, product and temperature terms set to zero by altermod in both routes, the two agree within 1.3e-10 of the current on nfet_01v8 and pfet_01v8_hvt at 0.42 and 1.0 um, against the specification's 0.5% (reports/shift_source.txt, from `python -m fanos.polarity`). Section 6.3 gives both routes at each bias.

## 2. Shift model

Each transistor's threshold shift dV is lognormal, with ln(dV / 1 mV) ~ N(mu, s^2). Table 1 of the RTN ring-oscillator paper (section 4.3) is read as the natural log of the shift in millivolts. Its 120 nm devices give mu = 2.2, s = 0.76 for nMOS and mu = 1.1, s = 0.75 for pMOS. The log-space sigma is scaled with width as s(W) = s120 * (W / 120 nm)^-0.32 for nMOS and ^-0.41 for pMOS (section 4.5), and mu is held at its 120 nm value. These are 65 nm measurements carried over to sky130, not sky130 measurements. An nMOS of W = 0.42 um gets s = 0.509, a mean shift of 10.3 mV and a standard deviation of 5.6 mV.

## 3. Set-up and use

A fresh machine needs the tools that the chip image carries: ngspice 45, OpenSTA (`sta`), Yosys, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command that the project needs. The make targets below do all the set-up and run the work.

| Command | What it does |
|---|---|
| `make demo` | installs the package in .venv, extracts the cells with `signoff extract`, and runs the whole chain at hot125 on the default cell set: `fanos sens`, then `fanos mc --samples 200 --seed 11`, then `fanos lib` |
| `make test` | installs and extracts likewise, then runs the test suite |
| `make kit-median` | writes the libraries of the cells of sets/kitmedian.txt at cold40 and hot100 into build/kitmedian, those left out included, and gives each cell's own median against the kit's tables in reports/kit_median.txt (section 6.1) |

The three commands of the chain go in that order, because `fanos mc` compares its samples with the sensitivities and `fanos lib` writes LVF tables only for the arcs that passed that comparison. On a fresh clone of commit c027cb0, before the step repair of section 6.5, `make demo WORKERS=6` on six cores took 1751 s, most of it the sensitivities of dlxtn_1. The demo has not been timed since. The sensitivities of dlxtn_1 at hot125 now cost 1734 core-seconds in all, against 3529 for the code of commit bd466cd on the same machine. `fanos lib` at hot125 writes the nominal tables and the LVF tables of both cells (section 6.4).

The command line has five subcommands, each writing under build/ and ending with a one-line reason and a non-zero status on any failed run or bad input. Finished points are kept, and a rerun computes only the missing ones or those whose inputs changed.

A run holds its command's folder under the build folder (build/sens, build/mc, build/ro, and build/char for `fanos lib`), so a second run of the same command on the same build folder is refused with one line naming the process that holds it. The hold ends with the process, however it ends. Workers and their ngspice runs end with the command, whether it is killed or interrupted. One Ctrl-C stops the command within seconds, ends its ngspice runs, keeps every finished point and exits with status 130 and one line. An ngspice run ended by a signal from outside fails its point rather than being retried. A crash of ngspice itself (SIGSEGV, SIGBUS, SIGABRT, SIGFPE or SIGILL) is a failed run and is retried once at half the step like any other, and a point retried at half the step after a failed run is named in the fanos sens and fanos mc reports and marked in the Monte Carlo table's retried column. `fanos mc` checks its arguments before it touches a file and writes a cell's table, verdict and report together once all three are known.

fanos finds its project folder, the one holding corners.toml and cells/, by looking upward from the current folder and then in the checkout it was installed from. `fanos --project DIR` names another. Paths given with `--cells`, `--build` and `-o` are taken from the folder fanos runs in, while their defaults lie in the project folder. While points run, a line on stderr gives the point and worker counts, the points done and failed, the elapsed time and an estimate from the core-seconds that earlier runs of the same points stored. A terminal sees it rewritten in place, and a log gets a line at most every 30 seconds.

| Command | Output |
|---|---|
| `fanos sens --corner hot125` | k of every transistor on every arc over each cell's sigma index, at its unseen points and at the reference point, with the mean shift, sigma and skewness, and sigma interpolated at each unseen point against sigma computed there |
| `fanos mc --corner hot125 --samples 200 --seed 11` | per-sample delays and slews at the reference point, and the table of method 1 against method 2 |
| `fanos sens --corner hot125 --prove` | the same, with each point also run at half its step and halved again where a figure moves past its bound, at most twice. The report prints each point's step and moves, and the cell's step file takes the step each point settled at and any label left unconverged |
| `fanos lib --corner hot125 -o build/` | build/lib/CORNER/CELL.lib and the merged build/lib/fanos_CORNER.lib, leaving out each cell that its description leaves out at that corner, with the constraint tables of every constraint arc, each search started about the committed whole-bracket value (section 6.9) |
| `fanos lib --corner cold40 -o build/kitmedian/ --with-left-out` | the same, with the cells that their descriptions leave out at that corner as well, into any folder but the default |
| `fanos lib --corner hot125 --cells sets/library.txt -o build/ --prove` | the cells of the committed libraries, with the whole-bracket constraint searches and the grid about them, written to build/constraints/CORNER/CELL.json for `make commit-samples`, and with the halving of every nominal table point, the step table in build/char/CORNER/CELL/steps.txt and the step file |
| `fanos ro --cell sky130_fd_sc_hd__dlxtn_1 --stages 25 --corner hot125` | the periods of the inv_1 ring with and without the cell's stage, the stage pair against the cell's own pair in the direct transient, and the frequency from periods and from the counter |
| `fanos ro --cell sky130_fd_sc_hd__dlxtn_1 --samples 200 --seed 11 --corner hot125` | both rings of every Monte Carlo sample, the stage's delay shift by equation 3, and its mean and sigma beside those of methods 1 and 2 on the same path pair, which it reads from the build folder's fanos sens and fanos mc results |
| `fanos compare` | exits 2 with "not built yet" |

Two further commands write short reports. `python -m fanos.polarity -o reports/shift_source.txt` runs the series shift source against delvto on bare devices, and `python -m fanos.kitmedian build/signoff/fanos` gives each cell's own median against the kit's tables from the reference tables of a signoff run.

The default cell set is sets/powertrain.txt. The corners are cold40, hot100, hot125 and hot150, all at ss and 1.60 V. hot150 lies outside the range over which the kit's models were fitted and is labelled model extrapolation wherever it appears.

Each cell description in cells/ gives the cell's sigma index in its [sigma] table, as positions in the cell's nominal index, with the unseen points where sigma is computed to check the interpolation. Its [left_out] table names the corners at which the cell is left out of the written library, each with its reason. Neither table enters the keys of stored points, so growing a sigma index reruns only the new points.

Beside each description lies its step file, cells/CELL.steps.toml, which `fanos sens --prove` and `fanos lib --prove` write. For each corner it gives every sensitivity point and every nominal table point the number of times its plan's step is halved. It is a setting and not a result, and every other run takes each point's step from it. A run without `--prove` refuses with one line a missing or garbled step file, a corner it does not cover, a point of the index that it does not name and a point it names that is not on the index, since such a point would run at a step that no halving has tried. A point whose step changes has another key, so it runs again.

A label whose sigma or mean shift still moves past 1% or 0.01 ps after two further halvings is written to an unconverged table of the step file, under its point and with its last moves. Its LVF table is then left out of the library at that corner, and the fanos sens report and the fanos lib notes name it with those moves, while the label's other tables, the cell's other labels and the other cells are written as usual. The sensitivities and the Monte Carlo samples still run, and the label's sigma stays in the reports.

## 4. Sign-off

`signoff run signoff/fanos.toml` is the project's sign-off. It reads every committed library in lib/ with OpenSTA and Yosys, compares delays and slews with fresh ngspice runs on and between grid points, compares the cold40 and hot100 tables with the kit's, holds the committed libraries to the ones just rebuilt, and plants the project's faults. Its last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## 5. Tests and CI

`make test` runs the suite on as many pytest-xdist workers as the process has cores, with `--dist loadgroup`, so that the tests of one xdist group share one worker and its costly fixture. `.ci/run` installs what it uses, runs `make test`, rebuilds the CI sample (`make sample`), maps a small design with Yosys onto every library written, built and committed, checks the LVF of every cell that carries it with OpenSTA, runs `signoff run signoff/fanos.toml` whole, and prints signoff/pending. It fails when signoff fails or when an accuracy check stands on the list.

The CI sample is dlxtn_1 and inv_1: nominal tables at cold40 and hot125 (inv_1 at hot125 only), dlxtn_1's setup and hold searched about their committed values at both corners, sensitivities over each cell's sigma index and at its unseen points at hot125, and 200 Monte Carlo samples at the reference point. CI reads no stored point, and the constraint searches read only their committed starting values. It runs every point once, at the step its cell's step file gives, and the halving runs of `--prove` belong to the study alone.

`.ci/run` times each of its parts and prints them as its budget before its total. On a clean clone of commit fc93763, with an empty HOME and `taskset -c 0,1` while a study ran on the other six cores for the last 11 minutes, it ended green in 1879 s (31.3 minutes) with SIGNOFF OPEN and only listed items open. The unit tests ran on two xdist workers, 1346 passed and two listed misses. The table below gives its budget against the specification's target of 40 minutes on two cores, beside the clean clone of commit eb89cb7, before each edge of a constraint took its own offset.

| Part of .ci/run | Seconds, fc93763 | Seconds, eb89cb7 |
|---|---|---|
| set-up and extraction (`make extract`) | 27 | 50 |
| unit tests (`make test`, two workers) | 163 | 225 |
| nominal tables, constraint searches and library at cold40 | 303 | 789 |
| sensitivities at hot125, 53 points of dlxtn_1 and 200 of inv_1 | 876 | 1202 |
| Monte Carlo at hot125, 200 samples of each cell | 97 | 138 |
| nominal tables, constraint searches and library at hot125 | 303 | 772 |
| Yosys on every library | 1 | 1 |
| OpenSTA LVF and transition sigma checks | 0 | 0 |
| signoff, less its faults | 16 | 12 |
| signoff's three planted faults | 92 | 135 |
| measured in all | 1879 | 3326 |

The 36 constraint searches about the committed values (18 a corner, 3 rounds from -50 to +50 ps) now take about 8 minutes of the run, since each round of both edges is one deck of 7 and the steps that only set the cell's state ramp at 0.01 ns. The eb89cb7 clone ran on cores 2 and 3 beside another clone, which is why its sensitivities and faults took longer at the same code. dfrtp_1 is judged by signoff from its committed libraries, and CI does not rebuild it. The unit tests of commit 9da4a17 add a search on the shifted netlist of dlxtn_1 of about 90 s on one worker (tests/test_constraint_sens.py), which the run of commit fc93763 did not hold. tests/test_hold_history.py adds two more searches about the written values, dlxtn_1's hold at hot100 and dfrtp_1's removal at hot125 (section 6.9), which took 17 and 48 s on one worker.

A later clean clone of commit 936d561, on cores 0 and 1 with the rest of the machine idle, ended green in 4169 s (69.5 minutes), over both the 40-minute target and the 60-minute bound. Its unit tests took 652 s, the cold40 and hot125 parts 588 and 746 s, the sensitivities 1670 s, Monte Carlo 207 s and signoff 255 s. signoff/pending lists the miss as budget:ci_two_cores, and the sample has not been shrunk yet.

## 6. Results

The figures below come from the runs named with each table. The reports and per-sample tables that hold them are committed under reports/, each with its command and commit in its first line.

### 6.1 Each cell against the kit

signoff's kit-table median is one figure over every entry of a corner, so a cell with a finer index weighs more than the others (inv_1's 13 x 13 index gave it 676 of 1068 entries at cold40). Each cell's own median of delays and slews is therefore taken from signoff's reference tables by `python -m fanos.kitmedian` (reports/kit_median.txt), which leaves their constraint entries out. `make kit-median` extracts the cells of sets/kitmedian.txt (dlxtn_1, inv_1 and dfrtp_1) with signoff/kitmedian.toml, writes their libraries at cold40 and hot100 into build/kitmedian with `fanos lib --with-left-out --prove`, runs `signoff run signoff/kitmedian.toml --only reference` on them and takes the medians from its tables. signoff fails that run at hot100, where inv_1 and dfrtp_1 lift the library's median, and the target still reads the tables. The table below gives the medians of the target's tables, read at commit 92eb1fc (reports/kit_median.txt).

| Corner | dlxtn_1 | inv_1 | dfrtp_1 | The three cells, by signoff |
|---|---|---|---|---|
| cold40 | 7.33% | 13.94% | 8.25% | 8.42% |
| hot100 | 7.25% | 17.54% | 11.27% | 14.03% |

dfrtp_1 is in the cold40 and hot125 libraries and is left out at hot100, where its own median misses the specification's 10%, and signoff/pending lists it there. At hot100 its CLK to Q arc lies at 10.73% and its reset arc at 14.20%, while its tables lie within about 1% of signoff's own ngspice, so the gap lies between the kit's tables and the device models, as with inv_1. With dfrtp_1 in the cold40 library, `signoff run signoff/fanos.toml --only reference,liberty,arcs` at commit e3a780b reports the library median as 7.50% at cold40 over 686 entries and 7.25% at hot100 over 392.

inv_1 misses the specification's 10% at both corners, so its description leaves it out of the cold40 and hot100 libraries, and signoff/pending lists it there. Its rise is the outlier, and the cause was measured with `python bench/plain_netlist.py` (reports/inv_1_plain_netlist.txt). At 0.224 ns and 0.326 pF and -40 C signoff reads a rise delay of 3783 ps from the kit's table, against 4967 ps on the extracted netlist and 4700 ps on the kit's own plain netlist with the same device models. Most of the gap therefore lies between the kit's table and the device models, not in the extraction. inv_1 stays in the hot125 library, where the kit ships no table, and its netlist serves the ring. With inv_1 left out, `signoff run signoff/fanos.toml` at commit aed97a2 reports the library medians as 7.33% at cold40 and 7.23% at hot100, and ends SIGNOFF OPEN with only listed items open.

### 6.2 The series source against delvto

`python -m fanos.polarity` (reports/shift_source.txt) drives each bare device at |Vds| = 1.60 V and 125 C with a shift of 30 mV and compares the drain current through the series source with the current through delvto on the inner device. The table below gives the difference, series minus delvto, on the kit's own cards at three gate biases, and the largest difference on cards whose mobility-field terms are zeroed in both routes.

| Device | W (um) | \|Vgs\| 0.8 V | 1.2 V | 1.6 V | Zeroed cards, largest |
|---|---|---|---|---|---|
| nfet_01v8 | 0.42 | +1.31% | +1.38% | +1.38% | 8.5e-15 |
| nfet_01v8 | 1.00 | +0.59% | +0.84% | +0.94% | 3.4e-13 |
| pfet_01v8_hvt | 0.42 | -3.03% | -1.48% | +0.31% | 1.3e-10 |
| pfet_01v8_hvt | 1.00 | -2.93% | -1.46% | +0.17% | 1.1e-11 |

The zeroed check holds the specification's 0.5%, and the difference on the kit's cards is the mobility model's field term, as section 1 says. On the same zeroed cards the mean delay shift of dlxtn_1 at hot125 over 8 samples of seed 11 agrees with delvto on the inner devices within 0.03% on every edge (tests/test_netlist.py), and a linear prediction from k at 10 mV agrees with both within 0.5%.

### 6.3 dlxtn_1 at hot125

The table below compares the two methods at the reference point (0.224 ns, 11.5 fF) for every timed edge of dlxtn_1. It comes from `fanos sens --corner hot125 --prove` and `fanos mc --corner hot125 --samples 200 --seed 11` at commit 5b803c7, run again at commit e766a09 with the same figures (reports/hot125), with every shift through the series source, the output-edge step with trtol 0.5 and cubic crossings. Every delay fit is void, because some k of the other sign lie above the measurement floor, so the skewness written is the exact one of the sum.

| Arc and edge | Nominal (ps) | Linear mean (ps) | Linear sigma (ps) | Monte Carlo mean (ps) | Monte Carlo sigma (ps) | Sigma error |
|---|---|---|---|---|---|---|
| D to Q fall | 551.73 | 6.330 | 1.578 | 6.133 | 1.531 | 3.0% |
| D to Q rise | 716.90 | 7.791 | 2.046 | 7.967 | 2.094 | -2.3% |
| GATE_N to Q fall | 622.36 | 6.926 | 2.121 | 6.760 | 2.036 | 4.2% |
| GATE_N to Q rise | 854.78 | 8.213 | 2.005 | 8.388 | 2.065 | -2.9% |

The fanos mc report also gives a bootstrap 90% interval of each sample sigma, from 1000 resamples with a fixed resampling seed, and the paired linear sigma, the sigma of the sum of k_i times the sample's own shifts over the same draws. At seed 11 the paired sigma lies within 4% of the sample sigma on every label of dlxtn_1, and every linear sigma lies inside its interval. `fanos mc --samples 200 --seed 20261221` (reports/hot125/sky130_fd_sc_hd__dlxtn_1.mc_seed20261221.txt, written again at commit 6992fde from the stored samples, with its per-sample table under reports/data/mc/hot125) misses on GATE_N to Q fall delay, as the table below gives.

| Seed | Label | Sample sigma (ps) | 90% interval (ps) | Paired linear sigma (ps) | Linear sigma (ps) | Error | Verdict |
|---|---|---|---|---|---|---|---|
| 11 | GATE_N to Q fall delay | 2.036 | 1.759 to 2.361 | 1.993 | 2.121 | 4.2% | holds |
| 20261221 | GATE_N to Q fall delay | 3.228 | 2.016 to 4.638 | 3.007 | 2.121 | -34.3% | misses |
| 20261221 | D to Q fall delay | 2.176 | 1.503 to 2.991 | 1.980 | 1.578 | -27.5% | holds, within 1 ps |

The paired sigma follows the sample sigma at seed 20261221, so the draws and not the model carry the miss. One draw carries it. Sample 135 shifts X1 by 106.9 mV, 4.6 of its log-space sigmas, and moves GATE_N to Q fall by 40.9 ps, and the other 199 samples give 2.169 ps (-2.2%). The miss stands in signoff/pending under its seed, and the gate stays at CI's seed 11.

Every delay and transition of both cells holds the Monte Carlo comparison (20% or 1 ps) at seed 11. The widest errors are on the fall transitions of dlxtn_1 (-7.2% and -7.3%) and of inv_1 (-8.6%), and section 6.6 sets every figure beside the committed study's. An earlier landing applied each shift through delvto on the real cards, and the table below sets its figures for D to Q (commit d339e6b) beside those of the series source (commit 5ef6352). delvto gives the larger mean and sigma on both edges, as the field term predicts.

| D to Q edge | Route | Linear mean (ps) | Linear sigma (ps) | Monte Carlo mean (ps) | Monte Carlo sigma (ps) |
|---|---|---|---|---|---|
| fall | delvto | 7.221 | 1.874 | 6.986 | 1.790 |
| fall | series source | 6.324 | 1.576 | 6.133 | 1.531 |
| rise | delvto | 8.291 | 2.226 | 8.510 | 2.279 |
| rise | series source | 7.767 | 2.040 | 7.963 | 2.093 |

### 6.4 Sigma index, unseen points and LVF

Each cell's sigma index grows where sigma interpolated at an unseen point misses sigma computed there, by the specification's 5% or 0.1 ps. The check runs at the middles of the first and last intervals of both axes and at the reference point where it lies off the index. An unseen point is never an index point, so where a position is added the unseen point that stood there moves to the middles of the two intervals the position creates, in both axes. The [sigma] table of each description records the added positions under grown, and the fanos sens report keeps the earlier figures, sigma interpolated on the index before the position was added against sigma computed there. Where an unseen point misses, the report prints the grown [sigma] table.

At commit 5b803c7 both cells missed at their last unseen point. Halving the step there moved sigma by under 1% on every label (reports/sigma_step.txt), so the misses were curvature of sigma over the last interval, and position 5.5 of dlxtn_1 and position 11.5 of inv_1 joined both axes. The table below gives the earlier figures at those positions and the worst delay and transition errors at every unseen point of the grown indexes, from `fanos sens --corner hot125 --prove` at commit 2324db5 (reports/hot125/CELL.sens.txt).

| Cell | Point (positions) | Slew and load | Worst delay error | Worst transition error | Verdict |
|---|---|---|---|---|---|
| dlxtn_1, before growth | (5.5, 5.5) | 2.979 ns, 156.6 fF | 9.3% (D to Q fall, 0.720 ps) | -0.0% | misses |
| dlxtn_1 | (1, 1) | 0.0282 ns, 1.42 fF | -0.1% | 9.4% (0.009 ps) | holds |
| dlxtn_1 | (5.25, 5.25) | 2.299 ns, 120.6 fF | 2.2% (D to Q fall) | -0.0% | holds |
| dlxtn_1 | (5.75, 5.75) | 3.859 ns, 203.3 fF | 2.8% (GATE_N to Q rise) | 0.0% | holds |
| inv_1, before growth | (11.5, 11.5) | 3.859 ns, 248.7 fF | 4.5% | 14.9% (fall, 0.595 ps) | misses |
| inv_1 | (0.5, 0.5) | 0.0130 ns, 0.655 fF | 0.0% | 0.1% | holds |
| inv_1 | (11.25, 11.25) | 3.391 ns, 217.3 fF | 1.2% | 2.0% | holds |
| inv_1 | (11.75, 11.75) | 4.393 ns, 284.6 fF | 1.3% | 1.8% | holds |

Positions count from 0 here, as in the [sigma] tables. dlxtn_1's sigma index is now 7 x 7 (positions 0, 2, 3, 4, 5, 5.5 and 6) and inv_1's 14 x 14 (0 to 11, 11.5 and 12). The reference points of both cells lie on their indexes. The 15 added points of dlxtn_1 cost 703 core-seconds at their settled steps and 2022 with their halving runs, and the 29 of inv_1 cost 11 and 29. Every point settled within two halvings and no label is left unconverged.

`fanos lib --corner hot125 -o build/` at commit e766a09 wrote lib/hot125 with ocv_sigma_cell_rise, ocv_sigma_cell_fall, ocv_sigma_rise_transition and ocv_sigma_fall_transition and their moment form (ocv_mean_shift, ocv_std_dev and ocv_skewness) on D to Q and GATE_N to Q of dlxtn_1 and A to Y of inv_1, since every unseen point and the Monte Carlo comparison at seed 11 hold on all three arcs. In CI, sta/lvf_load.tcl reads the merged library with no warning and holds both POCV modes to their hand calculation within 0.1 ps for each cell, and sta/lvf_transition.tcl drives an inv_1 from each cell. OpenSTA 3.1.0 uses the transition sigma for the slew at the driving pin only. In normal mode it takes ocv_std_dev and falls back to ocv_sigma only where no ocv_std_dev table is written, and in skew_normal mode it adds the mean shift and a quantile corrected for skewness. Doubling a std_dev transition table moves that slew by exactly three times the table's value at n = 3, while the next stage's delay and every arrival stay, because the next stage looks its tables up at the mean slew. The check holds the driving-pin slew to the hand calculation within 0.1 ps.

### 6.5 The step and deck costs

Each transient's maximum step is a twentieth of the fastest output edge that the cell can give at the point's load, a lower bound from the description's [estimate] table, and a point whose measured output edge is faster runs once more at the finer step. ngspice's truncation-error control, tightened from its default trtol of 7 to 0.5, places the fine steps that the cell's internal edges need after each input ramp. Halving a step divides trtol by four and halves the maximum step, since the step under truncation-error control scales as the square root of trtol. Crossings are found by a cubic through the four time points around the level, and by the two bracketing points only where the waveform holds no point beyond them.

`python bench/step_routes.py` (reports/step_routes.txt, commit 8499203) sets the routes side by side on both decks of dlxtn_1 at point (1,7), 10 ps and 264 fF at hot125. The reference is the earlier rule's step of 0.833 ps at the default trtol, which halving moved by 0.005 ps. The table below gives the largest move of any nominal delay and transition from it, and of any sigma on the sensitivity deck.

| Deck | Route | Core-s | Delay (ps) | Delay | Transition | Delay sigma | Transition sigma |
|---|---|---|---|---|---|---|---|
| nominal | 0.833 ps, default trtol (reference) | 22.1 | | | | | |
| nominal | 114.19 ps, default trtol | 0.4 | 5.421 | 0.285% | 0.026% | | |
| nominal | 114.19 ps, trtol 0.5 | 0.4 | 0.058 | 0.003% | 0.026% | | |
| nominal | 57.10 ps, trtol 0.125 | 0.6 | 0.114 | 0.006% | 0.006% | | |
| nominal | 114.19 ps, breakpoints over 0.5 ns | 5.2 | 0.314 | 0.017% | 0.026% | | |
| nominal | 114.19 ps, breakpoints over 0.2 ns | 2.1 | 3.674 | 0.193% | 0.026% | | |
| sensitivity | 0.833 ps, default trtol (reference) | 639.0 | | | | | |
| sensitivity | 114.19 ps, default trtol | 6.8 | 5.038 | 0.265% | 0.026% | 2.13% | 0.02% |
| sensitivity | 114.19 ps, trtol 0.5 | 9.0 | 0.170 | 0.009% | 0.025% | 0.06% | 0.00% |
| sensitivity | 57.10 ps, trtol 0.125 | 12.3 | 0.081 | 0.004% | 0.006% | 0.07% | 0.00% |

trtol 0.5 holds the nominal delays within 0.003% of the fine step at a fiftieth of its cost, and every sigma of the sensitivity deck within 0.06% at a seventieth. Breakpoints every fine step over 0.5 ns after each ramp cost 13 times as much for five times the error, and over 0.2 ns they miss the 0.1% bound, so no deck uses them. The output step at the default trtol is the case that the repair had to beat, with delays 5 ps off.

`python bench/deck_costs.py --before ../before/build --after build` (reports/deck_costs.txt) sets the core-seconds of every sensitivity point beside those of the committed study's code. The before study is `fanos sens --corner hot125` of commit bd466cd, run on this machine in a checkout of that commit, and its libraries and reports came out identical to the committed ones. The after study is `fanos sens --corner hot125 --prove` at commit 5b803c7, each point at the step it settled at. The table below gives the totals.

| Cell | Points | Total before (core-s) | Total after (core-s) | Median before | Median after | Costliest before | Costliest after |
|---|---|---|---|---|---|---|---|
| dlxtn_1 | 39 | 3529 | 1734 | 48.7 | 25.2 | 689.8, point (1,7) | 262.6, point (7,1) |
| inv_1 | 172 | 74 | 56 | 0.3 | 0.2 | 4.2, point (1,13) | 2.1, point (13,2) |

The points of fast ramps and large loads fell most, point (1,7) from 690 to 14 core-s. The points of 5 ns ramps and small loads barely moved. Their transient lasts about 80 ns, and the output edge at 0.5 fF sets a maximum step of 2.21 ps over all of it, as it did before. Point (7,1) costs 10.4 times the median point against a target of three, and the row budget:sens_point_spread lists it. With the halving runs of `--prove` the study of dlxtn_1 took 5008 core-seconds. The committed study had recorded 6968 core-seconds for the same points, about twice what the same code took here, so only runs on this machine are set side by side. The earlier form of this bench, at commit 1a6aa66, measured the generated model include, which cut every sensitivity deck under the specification's 200 MB a worker (124 MB at the costliest point) but barely changed its time.

### 6.6 Step halving and what the repair changed

`fanos sens --prove` and `fanos lib --prove` hold every point to the halving bounds of the specification. Halving the step must move no nominal delay or transition by more than 0.1%, the time points in the 0.5 ns after each input ramp must rise at least 1.5 times, and at sensitivity points every label's sigma and mean shift must agree within 1% or 0.01 ps, whichever is larger. A point that misses runs at half its step, at most twice more. The table below gives the outcome, from the step tables in reports/hot125/CELL.sens.txt, on the grown sigma indexes of section 6.4, and reports/CORNER/CELL.table_steps.txt.

| Cell and points | Corner | Points | Halved once | Halved twice | Largest nominal move | Least ratio of time points | Largest label move over its bound |
|---|---|---|---|---|---|---|---|
| dlxtn_1, sensitivity | hot125 | 53 | 7 | 0 | 0.071% | 1.51 | 0.99 |
| inv_1, sensitivity | hot125 | 200 | 28 | 3 | 0.097% | 1.50 | 0.91 |
| dlxtn_1, table | hot125 | 49 | 0 | 0 | 0.074% | 1.52 | |
| dlxtn_1, table | hot100 | 49 | 0 | 0 | 0.076% | 1.50 | |
| dlxtn_1, table | cold40 | 49 | 3 | 1 | 0.099% | 1.50 | |
| inv_1, table | hot125 | 169 | 21 | 1 | 0.097% | 1.50 | |

Every point holds at the step it settled at, and no label is left unconverged. At the sensitivity points 41 halvings missed, 24 on the time points after a ramp, 11 on a nominal move and 7 on a label's sigma or mean shift, one of them on two counts. Six of the seven label misses were GATE_N to Q rise delay of dlxtn_1 at the slow corner of its index, five of them at added points, and the seventh inv_1's fall transition at an added point. The largest delay move at a sensitivity point is 1.407 ps (0.071%, GATE_N to Q fall at (4,7) of dlxtn_1), and at the reference point 0.074 ps, against the specification's 0.02 ps at sensitivity points, so check:step_halving stays listed. On the nominal deck at the reference point each further halving cuts the move fourfold, 0.075 ps and then 0.019 ps (tests/test_transient.py). k is taken between instances of one deck on one time grid, and the sigmas converge within 1% as the table shows.

`python bench/point_steps.py` (reports/point_steps.txt, commit 0d6b341) gives each sensitivity point's step as the study settled it on the grown indexes, the maximum step in ps, and beside it in brackets the largest move of any label's sigma or mean shift on its last halving, as a share of the bound of 1% or 0.01 ps. Positions count from 1 along each cell's nominal index, slews down and loads across. The table below gives the 7 x 7 sigma index of dlxtn_1 at hot125.

| Slew \ load | 1 | 3 | 4 | 5 | 6 | 6.5 | 7 |
|---|---|---|---|---|---|---|---|
| 1 | 2.21 (0.46) | 3.72 (0.30) | 6.88 (0.32) | 15.88 (0.63) | 41.46 (0.40) | 68.54 (0.34) | 114.19 (0.16) |
| 3 | 2.21 (0.60) | 3.72 (0.32) | 6.88 (0.19) | 15.88 (0.54) | 41.46 (0.31) | 68.54 (0.27) | 57.10 (0.06) |
| 4 | 2.21 (0.21) | 3.72 (0.27) | 6.88 (0.27) | 15.88 (0.42) | 41.46 (0.69) | 68.54 (0.25) | 114.19 (0.13) |
| 5 | 2.21 (0.15) | 3.72 (0.31) | 6.88 (0.09) | 15.88 (0.80) | 41.46 (0.11) | 68.54 (0.47) | 114.19 (0.43) |
| 6 | 2.21 (0.43) | 3.72 (0.36) | 6.88 (0.32) | 15.88 (0.36) | 41.46 (0.46) | 34.27 (0.44) | 114.19 (0.58) |
| 6.5 | 2.21 (0.34) | 3.72 (0.20) | 6.88 (0.31) | 15.88 (0.19) | 41.46 (0.77) | 34.27 (0.99) | 114.19 (0.97) |
| 7 | 2.21 (0.58) | 3.72 (0.25) | 6.88 (0.14) | 15.88 (0.31) | 41.46 (0.67) | 34.27 (0.26) | 57.10 (0.38) |

The unseen points and the reference point of dlxtn_1 settled as the table below gives.

| Point | Step ps (move over bound) |
|---|---|
| unseen_1_1 | 2.60 (0.32) |
| unseen_5.25_5.25 | 26.62 (0.51) |
| unseen_5.75_5.75 | 44.20 (0.38) |
| reference | 6.88 (0.27) |

The table below gives inv_1's 14 x 14 index at hot125.

| Slew \ load | 1 | 2 | 3 | 4 | 5 | 6 | 7 | 8 | 9 | 10 | 11 | 12 | 12.5 | 13 |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 1 | 0.91 (0.01) | 1.06 (0.01) | 1.33 (0.02) | 1.77 (0.04) | 2.54 (0.06) | 3.86 (0.09) | 6.12 (0.13) | 10.01 (0.04) | 16.67 (0.03) | 28.11 (0.03) | 47.72 (0.02) | 81.39 (0.02) | 53.20 (0.00) | 34.79 (0.00) |
| 2 | 0.91 (0.01) | 1.06 (0.01) | 1.33 (0.01) | 1.77 (0.02) | 2.54 (0.05) | 3.86 (0.08) | 6.12 (0.11) | 10.01 (0.10) | 16.67 (0.02) | 28.11 (0.02) | 47.72 (0.03) | 81.39 (0.02) | 53.20 (0.00) | 69.58 (0.00) |
| 3 | 0.91 (0.01) | 1.06 (0.38) | 1.33 (0.05) | 1.77 (0.02) | 2.54 (0.04) | 3.86 (0.06) | 6.12 (0.06) | 10.01 (0.07) | 16.67 (0.11) | 28.11 (0.06) | 47.72 (0.01) | 40.70 (0.00) | 53.20 (0.00) | 69.58 (0.00) |
| 4 | 0.91 (0.26) | 1.06 (0.16) | 1.33 (0.02) | 1.77 (0.02) | 2.54 (0.91) | 3.86 (0.05) | 6.12 (0.08) | 10.01 (0.08) | 8.34 (0.01) | 28.11 (0.13) | 47.72 (0.05) | 81.39 (0.03) | 53.20 (0.00) | 34.79 (0.00) |
| 5 | 0.91 (0.02) | 1.06 (0.00) | 1.33 (0.03) | 1.77 (0.01) | 2.54 (0.02) | 3.86 (0.04) | 6.12 (0.12) | 10.01 (0.07) | 8.34 (0.03) | 14.05 (0.01) | 47.72 (0.14) | 40.70 (0.00) | 53.20 (0.00) | 69.58 (0.00) |
| 6 | 0.91 (0.01) | 1.06 (0.01) | 1.33 (0.00) | 1.77 (0.02) | 2.54 (0.07) | 3.86 (0.14) | 6.12 (0.06) | 10.01 (0.08) | 16.67 (0.07) | 14.05 (0.03) | 23.86 (0.01) | 40.70 (0.01) | 53.20 (0.00) | 34.79 (0.00) |
| 7 | 0.91 (0.00) | 1.06 (0.00) | 1.33 (0.00) | 1.77 (0.01) | 2.54 (0.00) | 3.86 (0.11) | 6.12 (0.01) | 10.01 (0.06) | 16.67 (0.05) | 28.11 (0.08) | 23.86 (0.03) | 40.70 (0.00) | 53.20 (0.00) | 139.16 (0.08) |
| 8 | 0.91 (0.00) | 1.06 (0.00) | 1.33 (0.00) | 1.77 (0.00) | 2.54 (0.00) | 3.86 (0.01) | 6.12 (0.03) | 10.01 (0.02) | 16.67 (0.04) | 28.11 (0.08) | 47.72 (0.08) | 40.70 (0.03) | 53.20 (0.04) | 69.58 (0.01) |
| 9 | 0.91 (0.00) | 1.06 (0.00) | 1.33 (0.00) | 1.77 (0.00) | 2.54 (0.00) | 3.86 (0.01) | 6.12 (0.01) | 10.01 (0.02) | 16.67 (0.13) | 28.11 (0.03) | 47.72 (0.05) | 81.39 (0.08) | 106.40 (0.10) | 69.58 (0.03) |
| 10 | 0.91 (0.00) | 1.06 (0.00) | 1.33 (0.00) | 1.77 (0.00) | 2.54 (0.00) | 3.86 (0.00) | 6.12 (0.01) | 10.01 (0.03) | 16.67 (0.10) | 28.11 (0.08) | 47.72 (0.03) | 81.39 (0.04) | 106.40 (0.06) | 139.16 (0.08) |
| 11 | 0.91 (0.01) | 1.06 (0.00) | 1.33 (0.00) | 1.77 (0.00) | 2.54 (0.00) | 3.86 (0.00) | 6.12 (0.00) | 10.01 (0.01) | 16.67 (0.03) | 28.11 (0.08) | 47.72 (0.10) | 81.39 (0.04) | 106.40 (0.05) | 139.16 (0.05) |
| 12 | 0.91 (0.02) | 1.06 (0.01) | 1.33 (0.00) | 1.77 (0.00) | 2.54 (0.00) | 3.86 (0.00) | 6.12 (0.00) | 10.01 (0.00) | 16.67 (0.01) | 28.11 (0.03) | 47.72 (0.12) | 81.39 (0.04) | 53.20 (0.01) | 69.58 (0.01) |
| 12.5 | 0.91 (0.02) | 1.06 (0.01) | 1.33 (0.01) | 1.77 (0.00) | 2.54 (0.00) | 3.86 (0.00) | 6.12 (0.00) | 10.01 (0.00) | 16.67 (0.01) | 28.11 (0.09) | 47.72 (0.02) | 40.70 (0.25) | 106.40 (0.02) | 139.16 (0.04) |
| 13 | 0.91 (0.05) | 1.06 (0.02) | 1.33 (0.01) | 1.77 (0.00) | 2.54 (0.00) | 3.86 (0.00) | 6.12 (0.00) | 10.01 (0.00) | 16.67 (0.00) | 28.11 (0.01) | 47.72 (0.04) | 81.39 (0.16) | 53.20 (0.23) | 139.16 (0.03) |

The unseen points and the reference point of inv_1 settled as the table below gives.

| Point | Step ps (move over bound) |
|---|---|
| unseen_0.5_0.5 | 0.98 (0.01) |
| unseen_11.25_11.25 | 93.05 (0.02) |
| unseen_11.75_11.75 | 121.68 (0.02) |
| reference | 6.12 (0.01) |

No move reaches its bound, the largest being 0.99 of it. CI runs each point once at these steps, which the step files hold.

`python bench/study_change.py --before ../before/build --after build` (reports/study_change.txt) sets this study beside the committed one at every sensitivity point and every nominal table point at hot125. The table below gives the largest change of each label, in ps and as a share of the committed figure, with the point where it lies.

| Cell and label | Sigma by method 1 | Mean shift by method 1 | Nominal table |
|---|---|---|---|
| dlxtn_1 D to Q fall delay | +0.466 ps (+3.6%), (7,7) | -3.526 ps (-11.8%), (7,7) | -4.210 ps (-0.18%), 1.77 ns and 264 fF |
| dlxtn_1 D to Q fall transition | -0.201 ps (-1.7%), (6,7) | -0.726 ps (-7.6%), (7,6) | -0.773 ps (-0.04%), 1.77 ns and 264 fF |
| dlxtn_1 D to Q rise delay | -0.973 ps (-5.9%), last unseen point | -2.024 ps (-4.7%), last unseen point | -3.472 ps (-0.10%), 1.77 ns and 264 fF |
| dlxtn_1 D to Q rise transition | +0.042 ps (+0.7%), (6,7) | -0.494 ps (-2.5%), (7,7) | -0.485 ps (-0.01%), 1.77 ns and 264 fF |
| dlxtn_1 GATE_N to Q fall delay | -1.530 ps (-10.5%), (7,7) | +1.663 ps (+5.9%), (6,7) | -4.816 ps (-0.16%), 5 ns and 264 fF |
| dlxtn_1 GATE_N to Q fall transition | -0.471 ps (-3.9%), (6,7) | -1.377 ps (-5.3%), (6,7) | +0.503 ps (+0.03%), 0.01 ns and 264 fF |
| dlxtn_1 GATE_N to Q rise delay | +0.344 ps (+6.0%), (6,7) | +2.334 ps (+9.3%), (6,7) | -14.413 ps (-0.36%), 1.77 ns and 264 fF |
| dlxtn_1 GATE_N to Q rise transition | -0.027 ps (-0.4%), (6,7) | +0.260 ps (+1.4%), (7,7) | -0.518 ps (-0.01%), 5 ns and 264 fF |
| inv_1 fall delay | +0.152 ps (+0.6%), (13,13) | +0.327 ps (+0.6%), (13,13) | -1.155 ps (-0.05%), 1.06 ns and 326 fF |
| inv_1 fall transition | +0.857 ps (+19.2%), (13,13) | +1.843 ps (+19.0%), (13,13) | -3.534 ps (-0.15%), 2.98 ns and 326 fF |
| inv_1 rise delay | -0.016 ps (-0.2%), (13,13) | -0.046 ps (-0.2%), (13,13) | +0.609 ps (+0.01%), 1.77 ns and 326 fF |
| inv_1 rise transition | +0.082 ps (+1.2%), (13,13) | +0.251 ps (+1.2%), (13,13) | -1.475 ps (-0.03%), 5 ns and 326 fF |

The largest changes lie at the slow corner of each index, where the earlier step of up to 114 ps at the default trtol, with linear crossings on slow edges, was coarsest, and the largest relative changes of small figures are larger still (inv_1's fall transition sigma at (12,11), 0.025 ps before and 0.110 ps after). The nominal tables moved by at most 0.36%. At the reference point every arc still holds the Monte Carlo comparison, with errors within 0.6 points of the committed study's on every delay and within 5.9 points on every transition.

### 6.7 The heterogeneous ring

`fanos ro --cell CELL --stages 25 --corner CORNER` builds two rings in one transient, one with the cell's path as a stage and one without it, so that both share a time grid. The latch and the clock gates sit after stage 0 of 25 inv_1 stages as transparent stages (dlxtn_1 D to Q with GATE_N at 0, dlclkp_2 and sdlclkp_4 CLK to GCLK with GATE latched high and SCE at 0).

The ring without the cell takes the cell's interface, so that equation 1's pair counts the cell alone. Its stage 0 drives an unshifted copy of the cell's input, loaded by one inv_1 as the cell is, and its stage 1 takes its edge from an XSPICE buffer. The buffer's bridge switches at VDD/2 after 1 ps, and its ramps are the cell's own output edges in the ring, each the 20-80% time over 0.6, rise and fall apart, from a first run of the ring with the cell alone. The buffer's delay is measured in every run and added back to the pair, and its delay less half its ramp must stay under 5 ps, or the run fails.

A flip-flop runs as a toggle loop. Its Q drives 25 inv_1 stages, an xnor2_1 compares stage 0 with stage 24 and drives CLK, and D takes Q through one more inv_1, so that each Q edge gives one low clock pulse whose rising end stage 24 times. The loop without the flip-flop holds an XSPICE d_tff behind bridges that switch at VDD/2, with every delay and ramp at 1 ps. Its measured delay was 3.9 to 4.1 ps, under the 5 ps at which the run fails.

The direct figure is the cell's own arc pair, its rise plus fall delay along the ring path driven and loaded as in the ring. Both rings are opened into chains, each driven through two inv_1 stages by a pulse train at its own ring's period and high time, and the pair is timed in the chain with the cell from its input pin's crossing to its output pin's, averaged over three cycles from the second. For a flip-flop it is the clock-to-Q rise plus fall in the loop opened at the xnor2_1's far input, whose last stage drives the far input of a second xnor2_1. The same chains give the difference of their section pairs, which `fanos ro` prints as the check of the period arithmetic, and the ring pair less the own pair is printed as the interface term. The counter runs the ring with the stage alone for at least 220 periods.

The table below gives the stage pairs from reports/ring_pairs.txt, which `python bench/ring_pairs.py` generates from the per-cell reports under reports/hot125 and reports/cold40, each naming its command and commit. The latch and the clock gates ran at commit a014b2f on RC netlists. The flip-flops ran before the step repair of section 6.5, on decks at ngspice's default trtol with linear crossings and on C-only netlists (extract:ring_cells_c_only in signoff/pending), and their reports predate the interface term and the chain difference, which the table marks as not run.

| Cell | Corner | Pair (ps) | Own pair (ps) | Error | Interface term (ps) | Chain difference (ps) |
|---|---|---|---|---|---|---|
| dlxtn_1 | hot125 | 971.937 | 960.669 | 1.17% | 11.267 | 972.002 |
| dlxtn_1 | cold40 | 1128.526 | 1116.743 | 1.06% | 11.783 | 1128.725 |
| dlclkp_2 | hot125 | 483.875 | 477.090 | 1.42% | 6.785 | 483.870 |
| dlclkp_2 | cold40 | 560.090 | 551.540 | 1.55% | 8.550 | 560.104 |
| sdlclkp_4 | hot125 | 480.811 | 474.753 | 1.28% | 6.059 | 480.815 |
| sdlclkp_4 | cold40 | 553.993 | 546.049 | 1.45% | 7.944 | 553.988 |
| dfrtp_1 | hot125 | 1459.061 | 1306.187 | 11.70% | not run | not run |
| dfrtp_1 | cold40 | 1629.049 | 1447.520 | 12.54% | not run | not run |
| edfxtp_1 | hot125 | 1494.047 | 1314.508 | 13.66% | not run | not run |
| edfxtp_1 | cold40 | 1676.397 | 1460.302 | 14.80% | not run | not run |
| sdfxtp_2 | hot125 | 1216.188 | 1103.542 | 10.21% | not run | not run |
| sdfxtp_2 | cold40 | 1389.077 | 1252.179 | 10.93% | not run | not run |

The latch and the clock gates hold the specification's 5% or 2 ps against their own pairs at both corners, between 1.06% and 1.55% above them. Their interface term is 6.1 to 11.8 ps, what remains of the cell's effect on its neighbours once the copy and the buffer stand in the other ring. The buffer's ramps are straight where the cell's edges are not, and the term has not been broken down further. The chain difference lies within 0.02% of the pair in every run, and the buffer's delay less half its ramp was 1.4 to 1.8 ps. The three flip-flops miss by 10 to 15%, and signoff/pending lists each with its figures. The counter's frequency lay within 0.085% of the frequency from periods in every run, against a quantisation of 0.455% a count.

The cause of the flip-flops' miss was measured with `python bench/toggle_hops.py`, which times every hop round both loops (reports/hot125/CELL.hops.txt, and reports/cold40 for dfrtp_1). Equation 1's pair counts what the flip-flop does to its neighbours, while the specification's direct figure is the flip-flop alone. Its Q edge reaches stage 0 more slowly than the toggle element's 1 ps ramp, and its clock pin loads the xnor2_1, which drives nothing but a bridge in the other loop. The table below gives these hops of dfrtp_1 at hot125, each the mean over both edge directions.

| Hop | With the flip-flop (ps) | With the toggle element (ps) | Difference (ps) |
|---|---|---|---|
| Clock to the stage's output | 653.10 | 3.91 | 649.19 |
| Stage 0 | 116.50 | 68.01 | 48.49 |
| Stage 1 | 80.78 | 77.70 | 3.08 |
| xnor2_1 | 174.96 | 145.66 | 29.30 |

A period holds two toggles, so these hops add 162 ps to the pair and the element takes 8 ps from it, against a measured gap of 153 ps. The specification's matched toggle element, whose ramps follow the flip-flop's Q edges and whose edge-to-pulse stage carries the flip-flop's CLK pin capacitance, is not built yet, so the miss stands as measured (method:ring:toggle_element in signoff/pending).

In CI, tests/test_ring.py runs a ring of five stages with dlxtn_1 and the five-stage rings of dlclkp_2 and sdlclkp_4 at hot125 and cold40 that tests/cases/ring/own_pairs.toml lists, each against the cell's own pair and its chains, and a toggle loop of 11 stages with dfrtp_1 (five stages leave the clock's low pulse too short for the flip-flop's master latch). The loop's element delay, its clock-to-Q, its opened loops against its periods and a toggle element of 10 ps, which fails the run, are tested there, and its pair against the direct figure stands as a listed miss. signoff's fault ring_full_period, which takes the stage delay from the full period, makes the dlxtn_1 ring test fail. The 25-stage runs above ran outside CI.

### 6.8 The ring's sigma by equation 3

`fanos ro --cell CELL --samples 200 --seed 11 --corner hot125` runs both rings of every Monte Carlo sample and takes the stage's delay shift by equation 3 from interpolated periods, four of them after two discarded. The cell's transistors take the very shifts of the Monte Carlo samples, and every stage that stands in both rings takes the same shifts in each, drawn from the first child of the sample's seed. The nominal rings carry the shift sources at zero, so that every run shares one netlist. The command reads methods 1 and 2 on the same path pair from the build folder's fanos sens and fanos mc results before any ring runs, and refuses with one line a missing result or a Monte Carlo table of another seed or sample count.

The table below gives the rise-plus-fall delay shift of each cell's ring path at hot125 by the three methods, from reports/hot125/CELL.ring_sigma.txt (per-sample tables in reports/data/ro/hot125). Methods 1 and 2 time the pair at the reference point, 0.224 ns and about 12 fF, and the ring times it driven and loaded by inv_1 stages. These samples ran on the rings of section 6.7 as they stood before the copy of the cell's input and the buffer element went into dlxtn_1's ring without it, and have not been run again.

| Cell and pair | Method | Nominal pair (ps) | Mean shift (ps) | Sigma (ps) |
|---|---|---|---|---|
| dlxtn_1, D to Q | 1, linear sensitivity | 1268.646 | 14.090 | 2.462 |
| | 2, Monte Carlo | 1268.646 | 14.097 | 2.508 |
| | 3, ring by equation 3 | 956.148 | 11.469 | 2.111 |
| dfrtp_1, CLK to Q | 1, linear sensitivity | 1532.311 | 18.714 | 3.948 |
| | 2, Monte Carlo | 1532.311 | 18.390 | 3.781 |
| | 3, toggle loop by equation 3 | 1459.057 | 18.367 | 3.554 |

The ring drives and loads the pair otherwise than the reference point does, so the figures differ by more than sampling. dlxtn_1's pair in the ring is 25% shorter, with a shift 19% smaller in mean and 16% in sigma. dfrtp_1's toggle-loop pair also counts the flip-flop's effect on its neighbours (section 6.7), and its sigma lies 6% under Monte Carlo's. Its shifts also carry the toggle element's own move from run to run, which was -0.23 to -0.83 ps a sample in the first three samples (method:ring:toggle_element in signoff/pending). The specification sets the three side by side and gates none of them. For dfrtp_1, methods 1 and 2 ran for this comparison only, with `--cells` naming a one-line set that holds dfrtp_1, at commit ac28ab0 (reports/hot125/sky130_fd_sc_hd__dfrtp_1.sens.txt and .mc.txt). The dlxtn_1 rings took 6.9 core-hours for 201 runs and the dfrtp_1 loops 8.4, none retried. The dfrtp_1 run was stopped and resumed three times to change its worker count, and each resumed run took up the stored samples.

tests/test_ring_sigma.py compares the equation 3 shift of one sample with a second simulation. On a five-stage dlxtn_1 ring at hot125 with the buffer element of section 6.7, sample 0 of seed 11 moved the stage by 11.167 ps by equation 3 and by 11.138 ps in the two chains opened from the rings and carrying the same shifts. Each run's ring without the cell has its own measured buffer delay taken out, since the bridge switches on the step after its input crosses and its delay moves by a fraction of a step from run to run.

### 6.9 Setup, hold, recovery and removal

`fanos lib` finds every constraint arc of a cell on the kit's constraint index, related by constrained transition at 0.01, 2.5 and 5 ns, and writes rise_constraint and fall_constraint, or rise_constraint alone for a recovery or removal, as the kit's tables do. Each arc names its criterion in the cell's description. Every search loads the output with the cell's reference load, position 3 of its load index (11.49 fF for dlxtn_1, 12.12 fF for dfrtp_1), and a push-out boundary lies later at a lighter load. The table below gives the arcs of both cells.

| Cell | Arc | Liberty type | Criterion |
|---|---|---|---|
| dlxtn_1 | setup of D against GATE_N rising | setup_rising | Q takes the new value of D within 10% of its D-to-Q delay at a 3 ns setup, and keeps it once the latch has closed |
| dlxtn_1 | hold of D against GATE_N rising | hold_rising | glitch peak under 10% of VDD from the rail Q held at the closing edge |
| dfrtp_1 | setup and hold of D against CLK rising | setup_rising, hold_rising | clock-to-Q push-out by 10% over its value at a 3 ns setup or hold |
| dfrtp_1 | recovery of RESET_B against CLK rising, D at 1 | recovery_rising | clock-to-Q push-out by 10% |
| dfrtp_1 | removal of RESET_B against CLK rising, D at 1 | removal_rising | glitch peak under 10% of VDD, Q held low |

One deck of up to 7 transients alters the PWL of the constrained pin before each transient. Each transient captures the rising and the falling edge of that pin, each at an offset of its own, so that a round of both edges costs one deck of 7 even once their brackets part. Steps that only set the cell's state ramp at 0.01 ns whatever the arc's slews. Each hold and removal of the glitch criterion sets the constrained pin to its old value, after an edge the other way, in a 0.01 ns history step that ends one such ramp before the related ramp begins, or earlier where the output needs longer to settle by the description's delay guesses, which puts the step's middle 2.37 ns ahead of the related edge's middle for dlxtn_1 under related ramps of 0.01 and 2.5 ns and 4.19 ns ahead under 5 ns. With `--prove` each search is the whole bracket of section 11, from -3 to +3 ns, doubling at most three times and closing to 0.05 ps in at most 8 rounds, followed by the grid of 12 offsets about the result. Without it, as in CI, each search starts from -50 to +50 ps about the committed whole-bracket value (reports/data/constraints), must hold a pass/fail edge there, and closes in 3 rounds, to 0.195 ps. A stored search is keyed by the text of its deck at the long offset, so a change to the stimulus runs it again.

The edges of one transient must not see each other's outcome. In dlxtn_1's first description the fall edge of the hold came straight after the latch reopened, and at hot125 and 0.01 ns its boundary lay about 3 ps earlier after a failed rise than after a passed one, whatever the settling time and at a quarter of the step alike. That came out of scans of single decks, which are not kept. The latch now closes and opens once more between the two edges, and `python bench/edge_coupling.py --build build/study` (reports/edge_coupling.txt, on the searches of commit 0474062, whose local changes were documents and comments alone) places each edge 0.2 ps to either side of its stored result, in all four pairings with the other edge. Every verdict of both cells follows its own edge alone at (0.01, 0.01 ns) and (5, 5 ns), at cold40 and hot125.

The study ran `fanos lib --corner CORNER --prove` on the search code of commit 37030ee, and commit 7c6a9e2 wrote the libraries again from its stored searches with `--cells sets/library.txt`. Every search closed in 6 rounds in 44 to 46 transients, and only dfrtp_1's removal at cold40 needed a doubling, at (2.5, 5 ns) and (5, 5 ns). The glitch holds and removals were searched again with their history steps by `fanos lib --corner CORNER --cells sets/library.txt --prove` on commit fe220bb, which wrote the libraries of commit 0474062 and left every other table as it was. They closed in the same rounds and doublings, with dfrtp_1's removal at cold40 lying at 3597 and 4058 ps at those two points, and took 19.2, 21.6 and 24.3 core-minutes for dlxtn_1's hold at cold40, hot100 and hot125 and 22.5 and 21.3 for dfrtp_1's removal at cold40 and hot125, while every core of the machine was busy. The table below gives the cost of the first study's whole-bracket searches in core-minutes.

| Cell | Searches a corner | cold40 | hot100 | hot125 |
|---|---|---|---|---|
| dlxtn_1 | 18 | 20.6 | 21.3 | 18.7 |
| dfrtp_1 | 36 | 56.6 | left out | 57.4 |

Before each edge took its own offset, the 18 searches of dlxtn_1 took 49.5, 49.1 and 45.1 core-minutes at the same corners (commit e45bd53). The table below gives three points of the index in ps, ours at cold40, the kit's at cold40 and ours at hot125, from reports/constraints.txt, which lists every point with the grid result.

| Cell, arc and edge | (0.01, 0.01 ns) | (2.5, 2.5 ns) | (5, 5 ns) |
|---|---|---|---|
| dlxtn_1 setup, rise | 372.7, 415.8, 285.9 | 224.6, 265.7, 160.6 | 145.8, 175.9, 116.6 |
| dlxtn_1 setup, fall | 257.3, 234.5, 230.2 | 1147.8, 902.9, 694.7 | 1947.0, 1465.0, 1005.4 |
| dlxtn_1 hold, rise | -306.3, -371.5, -243.0 | -173.6, -232.4, -128.3 | -97.8, -148.1, -83.6 |
| dlxtn_1 hold, fall | -226.2, -203.1, -203.4 | -1110.1, -853.1, -627.4 | -1898.4, -1402.4, -906.5 |
| dfrtp_1 setup, rise | 180.1, 128.3, 155.9 | 388.5, 296.8, 334.8 | 567.8, 412.2, 415.2 |
| dfrtp_1 setup, fall | 267.7, 351.7, 212.0 | 964.2, 871.8, 671.6 | 1717.5, 1455.9, 1094.1 |
| dfrtp_1 hold, rise | -77.4, -60.3, -88.6 | -302.0, -217.7, -272.8 | -463.6, -316.6, -355.1 |
| dfrtp_1 hold, fall | -40.1, -93.2, -50.2 | -684.2, -679.2, -457.4 | -1381.0, -1248.6, -827.1 |
| dfrtp_1 recovery, rise | -383.1, -503.4, -369.8 | -420.3, -624.2, -279.0 | -229.0, -565.6, 56.7 |
| dfrtp_1 removal, rise | 573.6, 685.0, 513.5 | 2507.1, 2717.4, 1794.2 | 4058.3, 4389.2, 2556.2 |

Our values follow the kit's across the index. The largest gaps lie on the falling edge of D of the latch under slow ramps, up to 0.5 ns at (5, 5 ns), and on recovery of the flip-flop, up to 0.34 ns, where the kit's driver waveform and criterion are not ours. The grid adds 0.25 ps at a local step of 0.5 ps at every point of both cells and every corner, since its innermost offsets lie 0.25 ps either side of the bisection result. signoff's arcs check, which simulates each setup, hold, recovery and removal at one grid point with the cell working at the value and disturbed 30% short of it, passed all 24 constraint items of both cells, dlxtn_1 at cold40, hot100 and hot125 and dfrtp_1 at cold40 and hot125, in `signoff run signoff/fanos.toml --only reference,liberty,arcs` at commit e3a780b.

### 6.10 Setup sensitivities

constraints.py takes the sensitivity of a push-out boundary by the implicit form of section 8. One deck holds the nominal instance and one instance a transistor shifted by 10 mV, all driven by the same pins, and runs three transients: at the boundary, 0.5 ps into the passing side, and at the long offset. Each instance's push-out is its delay over its own delay at the long offset, and k is the push-out's change with the shift over its change with the offset. A glitch boundary takes one search a shifted transistor instead, from -5 to +5 ps about the nominal boundary to 0.02 ps or 4 rounds, which tests/test_constraint_sens.py checks on a stand-in search.

At hot125 and 0.01 ns, 0.01 ns the implicit form was set against a full search on the netlist with its strongest transistor shifted (tests/test_constraint_sens.py). The fall setup of dlxtn_1 holds the specification's 10% or 0.2 ps on X1. The rise setup misses it on X15, 5.84 ps for 10 mV against 5.06 ps from the search, and signoff/pending lists it as check:setup_k:sky130_fd_sc_hd__dlxtn_1:D_setup:rise. `python bench/setup_k_shift.py` (reports/setup_k_shift.txt, commit eb76423) measured the cause. At the boundary the delay is convex in the shift, 4.12, 8.48, 18.02 and 41.40 ps for 2.5, 5, 10 and 20 mV, so the implicit k read at a shift grows with it, while the searched move stays at 5.06 ps for 10 mV down to 2.5 mV.

`python bench/setup_sigma.py --workers 6` (reports/hot125/setup_sigma.txt, commit 2c3e6ce) ran both forms over the constraint index of every constraint arc of both cells at hot125, and gives each point's mean shift, sigma and skewness of the constraint shift. Its core-seconds over all 54 points come to 18390, with the 21 push-out points that an earlier run of commit 05ed136 had read taken back from that run's files. The table below gives what was read.

| Cell and arc | Form | Points read | Why the others were not |
|---|---|---|---|
| dlxtn_1 setup | implicit | 3 of 9 | at every D ramp of 2.5 or 5 ns the instance of X11 has no output edge at the nominal boundary |
| dlxtn_1 hold | a search a transistor | 1 of 9 | 2 to 8 of 18 shifted transistors move the boundary out of the 5 ps bracket |
| dfrtp_1 setup | implicit | 6 of 9 | the instance of X8, or at (5, 5 ns) of X15, has no output edge at the boundary |
| dfrtp_1 hold | implicit | 3 of 9 | the instance of X26 has no output edge at the boundary at every related ramp of 2.5 or 5 ns |
| dfrtp_1 recovery | implicit | 9 of 9 | |
| dfrtp_1 removal | a search a transistor | 0 of 9 | 1 to 6 of 28 shifted transistors move the boundary out of the 5 ps bracket |

A shifted instance without an output edge is one that 10 mV on that transistor takes past capture at the nominal boundary, and a transistor outside the bracket moves the boundary by more than 5 ps for 10 mV. The report names an instance by its number, the nominal instance being 0 and instance n the n-th transistor of the netlist. signoff/pending lists both as measured misses. No Monte Carlo sample searches a constraint yet, so none of these figures is compared with method 2 and none is written to a library.

## 7. Open items

signoff/pending lists every figure not yet met and every item of the specification not built yet, each with its reason. doc/design_review.rst lists the design review's findings with the test or run that covers each.
