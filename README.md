# fanos

fanos measures how far random-telegraph-noise (RTN) threshold shifts widen the clock-to-Q delay and the setup time of sky130_fd_sc_hd sequential cells at automotive temperatures, and writes the result as Liberty that OpenSTA and Yosys read. It answers one question for a timing engineer: by how much, in mean and in sigma, does RTN move each arc of a cell at a given corner, and which estimation method can sign-off trust for it.

## 1. Design

Every figure comes from fanos's own ngspice runs on the kit layout with RC extraction. ngspice 45 runs in batch mode and writes binary raw files, and every crossing, delay, slew and charge is read from them by the project's NumPy reader. Three methods are planned on the same cells, shift model and random draws. The first two are built.

| Method | What it does | State |
|---|---|---|
| 1, linear sensitivity | k of every transistor on every arc by finite differences of 10 mV, then the exact mean and sigma of the delay shift and the moment-matched lognormal (equations 7 and 8 of the RTN ring-oscillator paper, generalised) | built |
| 2, Monte Carlo | one deck a sample at the reference point, every arc measured, shifts drawn per transistor | built |
| 3, heterogeneous ring | the cell's path as one stage of an inv_1 ring, equation 3 and the counter ratio | not built yet |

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

The three commands of the chain go in that order, because `fanos mc` compares its samples with the sensitivities and `fanos lib` writes LVF tables only for the arcs that passed that comparison. DEMO_TIME

The command line has five subcommands, each writing under build/ and ending with a one-line reason and a non-zero status on any failed run or bad input. Finished points are kept, and a rerun computes only the missing ones or those whose inputs changed.

fanos finds its project folder, the one holding corners.toml and cells/, by looking upward from the current folder and then in the checkout it was installed from. `fanos --project DIR` names another. Paths given with `--cells`, `--build` and `-o` are taken from the folder fanos runs in, while their defaults lie in the project folder. While points run, a line on stderr gives the point and worker counts, the points done and failed, the elapsed time and an estimate from the core-seconds that earlier runs of the same points stored. A terminal sees it rewritten in place, and a log gets a line at most every 30 seconds.

| Command | Output |
|---|---|
| `fanos sens --corner hot125` | k of every transistor on every arc over each cell's sigma index, at its unseen points and at the reference point, with the mean shift, sigma and skewness, and sigma interpolated at each unseen point against sigma computed there |
| `fanos mc --corner hot125 --samples 200 --seed 11` | per-sample delays and slews at the reference point, and the table of method 1 against method 2 |
| `fanos lib --corner hot125 -o build/` | build/lib/CORNER/CELL.lib and the merged build/lib/fanos_CORNER.lib, leaving out each cell that its description leaves out at that corner |
| `fanos ro`, `fanos compare` | exit 2 with "not built yet" |

Two further commands write short reports. `python -m fanos.polarity -o reports/shift_source.txt` runs the series shift source against delvto on bare devices, and `python -m fanos.kitmedian build/signoff/fanos` gives each cell's own median against the kit's tables from the reference tables of a signoff run.

The default cell set is sets/powertrain.txt. The corners are cold40, hot100, hot125 and hot150, all at ss and 1.60 V. hot150 lies outside the range over which the kit's models were fitted and is labelled model extrapolation wherever it appears.

Each cell description in cells/ gives the cell's sigma index in its [sigma] table, as positions in the cell's nominal index, with the unseen points where sigma is computed to check the interpolation. Its [left_out] table names the corners at which the cell is left out of the written library, each with its reason. Neither table enters the keys of stored points, so growing a sigma index reruns only the new points.

## 4. Sign-off

`signoff run signoff/fanos.toml` is the project's sign-off. It reads every committed library in lib/ with OpenSTA and Yosys, compares delays and slews with fresh ngspice runs on and between grid points, compares the cold40 and hot100 tables with the kit's, holds the committed libraries to the ones just rebuilt, and plants the project's faults. Its last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## 5. Tests and CI

`make test` runs the suite. `.ci/run` installs what it uses, runs `make test`, rebuilds the CI sample (`make sample`), maps a small design with Yosys onto every library written, built and committed, checks the LVF of every cell that carries it with OpenSTA, runs `signoff run signoff/fanos.toml` whole, and prints signoff/pending. It fails when signoff fails or when an accuracy check stands on the list.

The CI sample is dlxtn_1 and inv_1: nominal tables at cold40 and hot125 (inv_1 at hot125 only), sensitivities over each cell's sigma index and at its unseen points at hot125, and 200 Monte Carlo samples at the reference point. It is shrunk by one measured step. The 12 of the 39 sensitivity points of dlxtn_1 that cost more than 150 core-seconds in the study, 77 of its 107 core-minutes, are read from the committed study in reports/data rather than simulated (the point files record their core-seconds). Each has a small maximum step from 10 ps input ramps or a window of about 100 ns. The row ci:sample_shrink in signoff/pending records this.

`.ci/run` on a clean clone of commit ab3a9c8, with an empty HOME and `taskset -c 0,1`, ended green in 1847 s by its own clock (30 minutes 47 seconds), inside the 40-minute target, with signoff ending SIGNOFF OPEN. Of that, the unit tests took 157 s and signoff about 4 minutes, of which its planted faults took 183 s, and the rest was the sample rebuild.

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

The table below compares the two methods at the reference point (0.224 ns, 11.5 fF) for every timed edge of dlxtn_1. It comes from `fanos sens --corner hot125` and `fanos mc --corner hot125 --samples 200 --seed 11` at commit 5ef6352 (reports/hot125), with every shift through the series source. Every delay fit is void, because some k of the other sign lie above the measurement floor, so the skewness written is the exact one of the sum.

| Arc and edge | Nominal (ps) | Linear mean (ps) | Linear sigma (ps) | Monte Carlo mean (ps) | Monte Carlo sigma (ps) | Sigma error |
|---|---|---|---|---|---|---|
| D to Q fall | 551.74 | 6.324 | 1.576 | 6.133 | 1.531 | 3.0% |
| D to Q rise | 716.91 | 7.767 | 2.040 | 7.963 | 2.093 | -2.5% |
| GATE_N to Q fall | 622.36 | 6.930 | 2.122 | 6.761 | 2.036 | 4.2% |
| GATE_N to Q rise | 854.79 | 8.192 | 1.999 | 8.385 | 2.064 | -3.1% |

Every delay and transition of both cells holds the Monte Carlo comparison (20% or 1 ps). The earlier landing applied each shift through delvto on the real cards, and the table below sets its figures for D to Q (commit d339e6b) beside those of the series source. delvto gives the larger mean and sigma on both edges, as the field term predicts.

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
| dlxtn_1 | 6 x 6 | 2.979 ns, 156.6 fF | 16.9% (D to Q fall) | 3.7% | misses |
| inv_1 | 13 x 13 (the whole refined index) | 0.0130 ns, 0.65 fF | 0.4% | 5.6% (0.004 ps) | holds |
| inv_1 | 13 x 13 | 3.859 ns, 248.7 fF | 3.7% | 11.8% (fall, 0.46 ps) | misses |

Both cells' arcs miss in the last interval, so no LVF is written at hot125 and signoff/pending lists each arc with its error. Two causes were measured. Sigma is concave over dlxtn_1's last interval, where the D to Q fall delay sigma is 4.78, 9.95, 10.13 and 13.09 ps at the corners and 7.18 ps at the middle. The default reltol of 1e-3 also moves sigma at single slow points by up to 20%: a probe of the same five points at reltol 1e-4 gave +13.8% in place of +16.9%. The earlier 4 x 4 index missed at the reference point already (D to Q rise delay 11.5%), and GATE_N to Q, whose LVF the earlier landing wrote, was never checked in the last interval.

### 6.5 Deck costs

`python bench/deck_costs.py` (reports/deck_costs.txt) runs the reference-point decks of dlxtn_1 at hot125 three times on one core each and reports medians. The table below gives its figures for the decks with the series sources.

| Figure | Value |
|---|---|
| Model load and operating point | 0.61 core-s |
| Monte Carlo deck, one instance | 2.20 core-s |
| Sensitivity deck, 19 instances | 54.01 core-s |
| Model load over transient, Monte Carlo deck | 0.38 |
| Sensitivity deck over Monte Carlo deck | 24.6 |
| Largest ngspice run, resident | 293 MB |

The earlier sensitivity deck with delvto took 38.40 core-s at commit 1b8ec4c. Three runs of this bench on the same code gave 46.7, 49.3 and 54.0 core-s for the deck with the series sources, so the series sources cost more, by an amount that the bench's own spread blurs. The deck holds 19 instances of the cell, each expanding the kit's device subcircuits with their model cards, and peaks at 293 MB, above the plan's 200 MB a worker. The row check:worker_memory lists it. The study's 39 sensitivity points of dlxtn_1 cost 107 core-minutes and its 172 points of inv_1 about 3 (reports/hot125).

## 7. Open items

signoff/pending lists every figure not yet met and every item of the specification not built yet, each with its reason. doc/design_review.rst lists the design review's findings with the test or run that covers each.
