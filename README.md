# fanos

fanos measures how far random-telegraph-noise (RTN) threshold shifts widen the clock-to-Q delay and the setup time of sky130_fd_sc_hd sequential cells at automotive temperatures, and writes the result as Liberty that OpenSTA and Yosys read. It answers one question for a timing engineer: by how much, in mean and in sigma, does RTN move each arc of a cell at a given corner, and which estimation method can sign-off trust for it.

## 1. Design

Every figure comes from fanos's own ngspice runs on the kit layout with RC extraction. ngspice 45 runs in batch mode and writes binary raw files, and every crossing, delay, slew and charge is read from them by the project's NumPy reader. Three methods run on the same cells, shift model and random draws. The first two are built for the cells of the library, and the third for all six sequential cells.

| Method | What it does | State |
|---|---|---|
| 1, linear sensitivity | k of every transistor on every arc by finite differences of 10 mV, then the exact mean and sigma of the delay shift and the moment-matched lognormal (equations 7 and 8 of the RTN ring-oscillator paper, generalised) | built |
| 2, Monte Carlo | one deck a sample at the reference point, every arc measured, shifts drawn per transistor | built |
| 3, heterogeneous ring | the cell's path as one stage of an inv_1 ring, or for a flip-flop a toggle loop, the stage pair of equation 1 against a direct transient, frequency from periods and from the counter ratio, and the stage's delay shift by equation 3 over the Monte Carlo samples | built; the flip-flops' pairs miss, section 6.7 |

Each deck includes a model file generated for its cell from the kit's ss section by `fanos.models`. It keeps the section's parameters and options in their order and only the device subcircuits and size bins that the cell's transistors reach (for dlxtn_1, 6 of the section's model cards). A transient of each cell gives a raw file whose data is bit-identical to one from the whole section (tests/test_models.py), and every deck sets reltol = 1e-4.

Each transistor's threshold shift is a DC source in series with its gate, VSH_ followed by the transistor's name, which lowers an nMOS gate and raises a pMOS gate by the shift. A trapped charge moves the flat-band voltage, so the channel behaves as the unshifted device at the shifted gate voltage, vertical field included. The decks of both methods hold no delvto.

The source is proven against a delvto of the same size on the kit's inner BSIM4 device, which is the reference and nothing more. On the kit's own cards the two routes differ by 0.17% to 3.03% in drain current at 30 mV and 125 C, because the cards use mobmod = 0. Its mobility term is built from the vertical field (Vgsteff + 2 Vth)/toxe, which a delvto raises and the series source does not. With ua, ub and uc and their length, width, product and temperature terms set to zero by altermod in both routes, the two agree within 1.3e-10 of the current on nfet_01v8 and pfet_01v8_hvt at 0.42 and 1.0 um, against the specification's 0.5% (reports/shift_source.txt, from `python -m fanos.polarity`). Section 6.3 gives both routes at each bias.

## 2. Shift model

Each transistor's threshold shift dV is lognormal, with ln(dV / 1 mV) ~ N(mu, s^2). Table 1 of the RTN ring-oscillator paper (section 4.3) is read as the natural log of the shift in millivolts. Its 120 nm devices give mu = 2.2, s = 0.76 for nMOS and mu = 1.1, s = 0.75 for pMOS. The log-space sigma is scaled with width as s(W) = s120 * (W / 120 nm)^-0.32 for nMOS and ^-0.41 for pMOS (section 4.5), and mu is held at its 120 nm value. These are 65 nm measurements carried over to sky130, not sky130 measurements. An nMOS of W = 0.42 um gets s = 0.509, a mean shift of 10.3 mV and a standard deviation of 5.6 mV.

## 3. Set-up and use

A fresh machine needs the tools that the chip image carries: ngspice 45, OpenSTA (`sta`), Yosys, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command that the project needs. Two commands do all the set-up and run the work.

| Command | What it does |
|---|---|
| `make demo` | installs the package in .venv, extracts the cells with `signoff extract`, and runs the whole chain at hot125 on the default cell set: `fanos sens`, then `fanos mc --samples 200 --seed 11`, then `fanos lib` |
| `make test` | installs and extracts likewise, then runs the test suite |

The three commands of the chain go in that order, because `fanos mc` compares its samples with the sensitivities and `fanos lib` writes LVF tables only for the arcs that passed that comparison. On a fresh clone of commit c027cb0 with an empty HOME, `make demo WORKERS=6` on six cores (`taskset -c 2-7`, while CI ran on the other two) took 1751 s, 29 minutes, most of it the sensitivities of dlxtn_1, whose costliest point alone runs about 23 minutes. It writes the nominal tables of both cells but no LVF table yet, for the reasons section 6.4 gives.

The command line has five subcommands, each writing under build/ and ending with a one-line reason and a non-zero status on any failed run or bad input. Finished points are kept, and a rerun computes only the missing ones or those whose inputs changed.

A run holds its command's folder under the build folder (build/sens, build/mc, build/ro, and build/char for `fanos lib`), so a second run of the same command on the same build folder is refused with one line naming the process that holds it. The hold ends with the process, however it ends. Workers and their ngspice runs end with the command, whether it is killed or interrupted. One Ctrl-C stops the command within seconds, ends its ngspice runs, keeps every finished point and exits with status 130 and one line. An ngspice run ended by a signal fails its point rather than being retried, and a point retried at half the step after a failed run is named in the fanos sens and fanos mc reports and marked in the Monte Carlo table's retried column. `fanos mc` checks its arguments before it touches a file and writes a cell's table, verdict and report together once all three are known.

fanos finds its project folder, the one holding corners.toml and cells/, by looking upward from the current folder and then in the checkout it was installed from. `fanos --project DIR` names another. Paths given with `--cells`, `--build` and `-o` are taken from the folder fanos runs in, while their defaults lie in the project folder. While points run, a line on stderr gives the point and worker counts, the points done and failed, the elapsed time and an estimate from the core-seconds that earlier runs of the same points stored. A terminal sees it rewritten in place, and a log gets a line at most every 30 seconds.

| Command | Output |
|---|---|
| `fanos sens --corner hot125` | k of every transistor on every arc over each cell's sigma index, at its unseen points and at the reference point, with the mean shift, sigma and skewness, and sigma interpolated at each unseen point against sigma computed there |
| `fanos mc --corner hot125 --samples 200 --seed 11` | per-sample delays and slews at the reference point, and the table of method 1 against method 2 |
| `fanos lib --corner hot125 -o build/` | build/lib/CORNER/CELL.lib and the merged build/lib/fanos_CORNER.lib, leaving out each cell that its description leaves out at that corner |
| `fanos ro --cell sky130_fd_sc_hd__dlxtn_1 --stages 25 --corner hot125` | the periods of the inv_1 ring with and without the cell's stage, the stage pair against the direct transient, and the frequency from periods and from the counter |
| `fanos ro --cell sky130_fd_sc_hd__dlxtn_1 --samples 200 --seed 11 --corner hot125` | both rings of every Monte Carlo sample, the stage's delay shift by equation 3, and its mean and sigma beside those of methods 1 and 2 on the same path pair, which it reads from the build folder's fanos sens and fanos mc results |
| `fanos compare` | exits 2 with "not built yet" |

Two further commands write short reports. `python -m fanos.polarity -o reports/shift_source.txt` runs the series shift source against delvto on bare devices, and `python -m fanos.kitmedian build/signoff/fanos` gives each cell's own median against the kit's tables from the reference tables of a signoff run.

The default cell set is sets/powertrain.txt. The corners are cold40, hot100, hot125 and hot150, all at ss and 1.60 V. hot150 lies outside the range over which the kit's models were fitted and is labelled model extrapolation wherever it appears.

Each cell description in cells/ gives the cell's sigma index in its [sigma] table, as positions in the cell's nominal index, with the unseen points where sigma is computed to check the interpolation. Its [left_out] table names the corners at which the cell is left out of the written library, each with its reason. Neither table enters the keys of stored points, so growing a sigma index reruns only the new points.

## 4. Sign-off

`signoff run signoff/fanos.toml` is the project's sign-off. It reads every committed library in lib/ with OpenSTA and Yosys, compares delays and slews with fresh ngspice runs on and between grid points, compares the cold40 and hot100 tables with the kit's, holds the committed libraries to the ones just rebuilt, and plants the project's faults. Its last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## 5. Tests and CI

`make test` runs the suite. `.ci/run` installs what it uses, runs `make test`, rebuilds the CI sample (`make sample`), maps a small design with Yosys onto every library written, built and committed, checks the LVF of every cell that carries it with OpenSTA, runs `signoff run signoff/fanos.toml` whole, and prints signoff/pending. It fails when signoff fails or when an accuracy check stands on the list.

The CI sample is dlxtn_1 and inv_1: nominal tables at cold40 and hot125 (inv_1 at hot125 only), sensitivities over each cell's sigma index and at its unseen points at hot125, and 200 Monte Carlo samples at the reference point. It is shrunk by one measured step. The 13 of the 39 sensitivity points of dlxtn_1 that cost more than 150 core-seconds in the study, 88 of its 116 core-minutes, are read from the committed study in reports/data rather than simulated (the point files record their core-seconds), since the sensitivities alone would take more than the 80 core-minutes that 40 minutes on two cores give. Their cost follows stop time over maximum step, from 10 ps input ramps (a 0.83 ps step) or windows of about 100 ns. Section 6.5 gives what the two levers measured against it, and the row ci:sample_shrink in signoff/pending records the shrink.

`.ci/run` on a clean clone of commit f77494b, with an empty HOME and `taskset -c 0,1` on an otherwise quiet machine, ended green in 2390 s by its own clock (39 minutes 50 seconds), just inside the 40-minute target, with signoff ending SIGNOFF OPEN and only listed items open. Its unit tests took 417 s (1048 passed, two listed misses) and signoff's three planted faults 215 s, and most of the rest was the sample rebuild. The ring adds to the tests a toggle loop of 11 stages (65 s), a toggle element that fails (33 s) and one sample of equation 3 against its chains (48 s), as `pytest --durations` timed them on one quiet core.

## 6. Results

The figures below come from the runs named with each table. The reports and per-sample tables that hold them are committed under reports/, each with its command and commit in its first line.

### 6.1 Each cell against the kit

signoff's kit-table median is one figure over every entry of a corner, so a cell with a finer index weighs more than the others (inv_1's 13 x 13 index gave it 676 of 1068 entries at cold40). Each cell's own median is therefore taken from signoff's reference tables by `python -m fanos.kitmedian` (reports/kit_median.txt). The table below gives the medians of a steering run, `signoff run signoff/fanos.toml --only reference` on a copy of the project whose lib/cold40 and lib/hot100 held the libraries of both cells from `fanos lib`, on the same decks as the committed ones.

| Corner | dlxtn_1 | inv_1 | Both cells, by signoff |
|---|---|---|---|
| cold40 | 7.33% | 13.94% | 8.44% |
| hot100 | 7.23% | 17.54% | 14.51% |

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

The table below compares the two methods at the reference point (0.224 ns, 11.5 fF) for every timed edge of dlxtn_1. It comes from `fanos sens --corner hot125` and `fanos mc --corner hot125 --samples 200 --seed 11` on the decks of commit dd356df (reports/hot125), with every shift through the series source and reltol = 1e-4. Every delay fit is void, because some k of the other sign lie above the measurement floor, so the skewness written is the exact one of the sum.

| Arc and edge | Nominal (ps) | Linear mean (ps) | Linear sigma (ps) | Monte Carlo mean (ps) | Monte Carlo sigma (ps) | Sigma error |
|---|---|---|---|---|---|---|
| D to Q fall | 551.74 | 6.324 | 1.576 | 6.133 | 1.531 | 3.0% |
| D to Q rise | 716.91 | 7.766 | 2.040 | 7.964 | 2.092 | -2.5% |
| GATE_N to Q fall | 622.36 | 6.930 | 2.122 | 6.761 | 2.036 | 4.2% |
| GATE_N to Q rise | 854.79 | 8.190 | 1.999 | 8.385 | 2.064 | -3.1% |

Every delay and transition of both cells holds the Monte Carlo comparison (20% or 1 ps). The figures moved by at most 0.002 ps from those at ngspice's default reltol. An earlier landing applied each shift through delvto on the real cards, and the table below sets its figures for D to Q (commit d339e6b) beside those of the series source (commit 5ef6352). delvto gives the larger mean and sigma on both edges, as the field term predicts.

| D to Q edge | Route | Linear mean (ps) | Linear sigma (ps) | Monte Carlo mean (ps) | Monte Carlo sigma (ps) |
|---|---|---|---|---|---|
| fall | delvto | 7.221 | 1.874 | 6.986 | 1.790 |
| fall | series source | 6.324 | 1.576 | 6.133 | 1.531 |
| rise | delvto | 8.291 | 2.226 | 8.510 | 2.279 |
| rise | series source | 7.767 | 2.040 | 7.963 | 2.093 |

### 6.4 Sigma index and unseen points

Each cell's sigma index grew where sigma interpolated at an unseen point missed sigma computed there, and the check runs at the middles of the first and last intervals of both axes and at the reference point where it lies off the index. The table below gives the worst delay and transition errors at each unseen point, from the same fanos sens reports.

| Cell | Sigma index | Unseen point | Worst delay error | Worst transition error | Verdict |
|---|---|---|---|---|---|
| dlxtn_1 | 6 x 6 (positions 0, 2, 3, 4, 5, 6) | 0.0282 ns, 1.42 fF | -0.1% | 22.8% (0.019 ps) | holds |
| dlxtn_1 | 6 x 6 | 2.979 ns, 156.6 fF | 13.8% (D to Q fall) | 4.0% | misses |
| inv_1 | 13 x 13 (the whole refined index) | 0.0130 ns, 0.65 fF | 0.4% | 5.6% (0.004 ps) | holds |
| inv_1 | 13 x 13 | 3.859 ns, 248.7 fF | 3.7% | 11.8% (fall, 0.46 ps) | misses |

Both cells' arcs miss in the last interval, so no LVF is written at hot125, `make demo` writes none either, and signoff/pending lists each arc with its error. `python bench/sigma_step.py` (reports/sigma_step.txt) computes sigma at each last unseen point again at half and a quarter of the plan's step, and the table below gives the worst labels. A miss that the half step removes is the step's, one that stays is curvature of sigma over the last interval.

| Cell and label | Interpolated (ps) | Plan's step (ps) | Half step (ps) | Quarter step (ps) |
|---|---|---|---|---|
| dlxtn_1 D to Q fall delay | 8.391 | 7.374 | 7.707 | 7.698 |
| dlxtn_1 D to Q rise delay | 15.613 | 16.587 | 15.548 | 15.512 |
| dlxtn_1 GATE_N to Q fall delay | 8.702 | 7.672 | 8.034 | 8.019 |
| dlxtn_1 GATE_N to Q rise delay | 6.463 | 5.997 | 5.982 | 5.948 |
| inv_1 fall transition | 4.327 | 3.869 | 3.893 | 4.031 |

The D to Q rise miss is the step's. The fall delays of both dlxtn_1 arcs and its GATE_N to Q rise stay 7% to 9% off at the finer steps, and inv_1's fall transition about 7%, so sigma is curved over the last interval as well. The sigma index takes fractional positions, each lying between two index points evenly in log, for points to be added there.

### 6.5 Deck costs

`python bench/deck_costs.py --points 0_6 6_0` (reports/deck_costs.txt, commit 1a6aa66) runs each deck once on one core in three forms. Before is the whole ss section at ngspice's default reltol, include is the cell's generated model include at the same reltol, and after is the include at reltol 1e-4, the deck as committed. The table below gives its figures for dlxtn_1 at hot125.

| Deck | Before (core-s) | Include (core-s) | After (core-s) | After over before | Resident before (MB) | Resident after (MB) |
|---|---|---|---|---|---|---|
| Monte Carlo, reference point | 2.41 | 1.89 | 2.31 | 0.959 | 58 | 58 |
| Sensitivity, reference point | 49.99 | 48.98 | 48.56 | 0.971 | 292 | 59 |
| Sensitivity, point (1,7) | 1365.99 | 1351.12 | 1427.33 | 1.045 | 376 | 124 |
| Sensitivity, point (7,1) | 551.27 | 599.74 | 584.75 | 1.061 | 321 | 79 |

The include cuts the resident size of every sensitivity deck under the specification's 200 MB a worker, but barely its time, which the transient's steps and not the model load set. reltol 1e-4 costs no more than the runs' own spread. Neither lowers the two costly points, so CI still reads them from the study.

A maximum step taken from the output edges alone, with the ramp corners as ngspice breakpoints, was measured as the other lever by `python bench/output_step.py` (reports/output_step.txt). It ran the sensitivity deck at point (1,7) in 18.7 core-s in place of about 1400, but halving that step moved its nominal delays by up to 4.9 ps and the shifted delays, against nominal, by up to 1.1 ps. The fast internal edges that follow a 10 ps input need the step of the input ramp, so the specification's step rule stays. The study's 39 sensitivity points of dlxtn_1 cost 116 core-minutes and its 172 points of inv_1 about 2 (reports/hot125).

### 6.6 Step halving

Every deck sets reltol = 1e-4, and `python bench/step_halving.py` (reports/step_halving.txt) runs the reference point of dlxtn_1 at the plan's maximum step of 6.883 ps, at its half and at its quarter. The table below gives how far each delay moves.

| Arc and edge | Delay (ps) | Step to half (ps) | Half to quarter (ps) |
|---|---|---|---|
| D to Q rise | 716.909 | 0.0846 | 0.0203 |
| D to Q fall | 551.739 | 0.0687 | 0.0177 |
| GATE_N to Q rise | 854.791 | 0.0619 | 0.0147 |
| GATE_N to Q fall | 622.364 | 0.0345 | 0.0081 |

Each halving now cuts the move by four, as a second-order method should, and a cubic crossing through four points moves as the linear one does, so the integration error of the step sets it and not the crossing. The move misses the specification's 0.02 ps at sensitivity points, and check:step_halving lists it.

### 6.7 The heterogeneous ring

`fanos ro --cell CELL --stages 25 --corner CORNER` builds two rings in one transient, one with the cell's path as a stage and one without it, so that both share a time grid. The latch and the clock gates sit after stage 0 of 25 inv_1 stages as transparent stages (dlxtn_1 D to Q with GATE_N at 0, dlclkp_2 and sdlclkp_4 CLK to GCLK with GATE latched high and SCE at 0). Their direct transient opens both rings into chains driven by a pulse train at each ring's own period and high time.

A flip-flop runs as a toggle loop. Its Q drives 25 inv_1 stages, an xnor2_1 compares stage 0 with stage 24 and drives CLK, and D takes Q through one more inv_1, so that each Q edge gives one low clock pulse whose rising end stage 24 times. The loop without the flip-flop holds an XSPICE d_tff behind bridges that switch at VDD/2, with every delay and ramp at 1 ps. Its measured delay was 3.9 to 4.1 ps, under the 5 ps at which the run fails. The direct figure is the flip-flop's own clock-to-Q rise plus fall in the loop opened at the xnor2_1's far input, which a pulse train at the ring's own period drives through two inv_1 stages. The counter runs the ring with the stage alone for at least 220 periods.

The table below gives the stage pairs from reports/ring_pairs.txt, which `python bench/ring_pairs.py` generates from the per-cell reports under reports/hot125 and reports/cold40, each naming its command and commit.

| Cell | hot125 pair (ps) | hot125 direct (ps) | hot125 error | cold40 pair (ps) | cold40 direct (ps) | cold40 error |
|---|---|---|---|---|---|---|
| dlxtn_1 | 956.149 | 956.296 | -0.02% | 1112.054 | 1112.321 | -0.02% |
| dlclkp_2 | 482.374 | 482.037 | 0.07% | 550.908 | 550.403 | 0.09% |
| sdlclkp_4 | 466.409 | 466.082 | 0.07% | 525.042 | 524.545 | 0.09% |
| dfrtp_1 | 1459.061 | 1306.187 | 11.70% | 1629.049 | 1447.520 | 12.54% |
| edfxtp_1 | 1494.047 | 1314.508 | 13.66% | 1676.397 | 1460.302 | 14.80% |
| sdfxtp_2 | 1216.188 | 1103.542 | 10.21% | 1389.077 | 1252.179 | 10.93% |

The latch and the clock gates hold the specification's 5% or 2 ps within 0.1%. The three flip-flops miss it by 10 to 15%, and signoff/pending lists each with its figures. The counter's frequency lay within 0.085% of the frequency from periods in every run, against a quantisation of 0.455% a count.

The cause of the flip-flops' miss was measured with `python bench/toggle_hops.py`, which times every hop round both loops (reports/hot125/CELL.hops.txt, and reports/cold40 for dfrtp_1). Equation 1's pair counts what the flip-flop does to its neighbours, while the specification's direct figure is the flip-flop alone. Its Q edge reaches stage 0 more slowly than the toggle element's 1 ps ramp, and its clock pin loads the xnor2_1, which drives nothing but a bridge in the other loop. The table below gives these hops of dfrtp_1 at hot125, each the mean over both edge directions.

| Hop | With the flip-flop (ps) | With the toggle element (ps) | Difference (ps) |
|---|---|---|---|
| Clock to the stage's output | 653.10 | 3.91 | 649.19 |
| Stage 0 | 116.50 | 68.01 | 48.49 |
| Stage 1 | 80.78 | 77.70 | 3.08 |
| xnor2_1 | 174.96 | 145.66 | 29.30 |

A period holds two toggles, so these hops add 162 ps to the pair and the element takes 8 ps from it, against a measured gap of 153 ps. The specification fixes both the reference loop and the direct figure, so the miss stands as measured.

In CI, tests/test_ring.py runs a ring of five stages with dlxtn_1 against its chains, and a toggle loop of 11 stages with dfrtp_1 (five stages leave the clock's low pulse too short for the flip-flop's master latch). The loop's element delay, its clock-to-Q and a toggle element of 10 ps, which fails the run, are tested there, and its pair against the direct figure stands as a listed miss. signoff's fault ring_full_period, which takes the stage delay from the full period, makes the dlxtn_1 ring test fail. The 25-stage runs above ran outside CI.

### 6.8 The ring's sigma by equation 3

`fanos ro --cell CELL --samples 200 --seed 11 --corner hot125` runs both rings of every Monte Carlo sample and takes the stage's delay shift by equation 3 from interpolated periods, four of them after two discarded. The cell's transistors take the very shifts of the Monte Carlo samples, and every stage that stands in both rings takes the same shifts in each, drawn from the first child of the sample's seed. The nominal rings carry the shift sources at zero, so that every run shares one netlist. The command reads methods 1 and 2 on the same path pair from the build folder's fanos sens and fanos mc results before any ring runs, and refuses with one line a missing result or a Monte Carlo table of another seed or sample count.

The table below gives the rise-plus-fall delay shift of each cell's ring path at hot125 by the three methods, from reports/hot125/CELL.ring_sigma.txt (per-sample tables in reports/data/ro/hot125). Methods 1 and 2 time the pair at the reference point, 0.224 ns and about 12 fF, and the ring times it driven and loaded by inv_1 stages.

| Cell and pair | Method | Nominal pair (ps) | Mean shift (ps) | Sigma (ps) |
|---|---|---|---|---|
| dlxtn_1, D to Q | 1, linear sensitivity | 1268.646 | 14.090 | 2.462 |
| | 2, Monte Carlo | 1268.646 | 14.097 | 2.508 |
| | 3, ring by equation 3 | 956.148 | 11.469 | 2.111 |
| dfrtp_1, CLK to Q | 1, linear sensitivity | 1532.311 | 18.714 | 3.948 |
| | 2, Monte Carlo | 1532.311 | 18.390 | 3.781 |
| | 3, toggle loop by equation 3 | 1459.057 | 18.367 | 3.554 |

The ring drives and loads the pair otherwise than the reference point does, so the figures differ by more than sampling. dlxtn_1's pair in the ring is 25% shorter, with a shift 19% smaller in mean and 16% in sigma. dfrtp_1's toggle-loop pair also counts the flip-flop's effect on its neighbours (section 6.7), and its sigma lies 6% under Monte Carlo's. The specification sets the three side by side and gates none of them. For dfrtp_1, methods 1 and 2 ran for this comparison only, with `--cells` naming a one-line set that holds dfrtp_1, at commit ac28ab0 (reports/hot125/sky130_fd_sc_hd__dfrtp_1.sens.txt and .mc.txt). The dlxtn_1 rings took 6.9 core-hours for 201 runs and the dfrtp_1 loops 8.4, none retried. The dfrtp_1 run was stopped and resumed three times to change its worker count, and each resumed run took up the stored samples.

tests/test_ring_sigma.py compares the equation 3 shift of one sample with a second simulation. On a five-stage dlxtn_1 ring at hot125, sample 0 of seed 11 moved the stage by 10.450 ps by equation 3 and by 10.534 ps in the two chains opened from the rings and carrying the same shifts.

## 7. Open items

signoff/pending lists every figure not yet met and every item of the specification not built yet, each with its reason. doc/design_review.rst lists the design review's findings with the test or run that covers each.
