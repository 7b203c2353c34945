# fanos

fanos measures how far random-telegraph-noise (RTN) threshold shifts widen the clock-to-Q delay and the setup time of sky130_fd_sc_hd sequential cells at automotive temperatures, and writes the result as Liberty that OpenSTA and Yosys read. It answers one question for a timing engineer: by how much, in mean and in sigma, does RTN move each arc of a cell at a given corner, and which estimation method can sign-off trust for it.

## 1. Design

Every figure comes from fanos's own ngspice runs on the kit layout with RC extraction. ngspice 45 runs in batch mode and writes binary raw files, and every crossing, delay, slew and charge is read from them by the project's NumPy reader. Three methods are planned on the same cells, shift model and random draws. The first two are built.

| Method | What it does | State |
|---|---|---|
| 1, linear sensitivity | k of every transistor on every arc by finite differences of 10 mV, then the exact mean and sigma of the delay shift and the moment-matched lognormal (equations 7 and 8 of the RTN ring-oscillator paper, generalised) | built |
| 2, Monte Carlo | one deck a sample at the reference point, every arc measured, shifts drawn per transistor | built |
| 3, heterogeneous ring | the cell's path as one stage of an inv_1 ring, equation 3 and the counter ratio | not built yet |

Each transistor's threshold shift is applied to the kit's inner BSIM4 device through its delvto, added to the kit's own value. The plan's series gate source was measured against delvto and differs by up to 3% in drain current, so it stays only as a listed miss (section 6).

## 2. Shift model

Each transistor's threshold shift dV is lognormal, with ln(dV / 1 mV) ~ N(mu, s^2). Table 1 of the RTN ring-oscillator paper (section 4.3) is read as the natural log of the shift in millivolts. Its 120 nm devices give mu = 2.2, s = 0.76 for nMOS and mu = 1.1, s = 0.75 for pMOS. The log-space sigma is scaled with width as s(W) = s120 * (W / 120 nm)^-0.32 for nMOS and ^-0.41 for pMOS (section 4.5), and mu is held at its 120 nm value. These are 65 nm measurements carried over to sky130, not sky130 measurements. An nMOS of W = 0.42 um gets s = 0.509, a mean shift of 10.3 mV and a standard deviation of 5.6 mV.

## 3. Set-up and use

A fresh machine needs the tools that the chip image carries: ngspice 45, OpenSTA (`sta`), Yosys, the sky130A kit under $PDK_ROOT, and `signoff`, the sign-off command that the project needs. Two commands do all the set-up and run the work.

| Command | What it does |
|---|---|
| `make demo` | installs the package in .venv, extracts the cells with `signoff extract`, and runs `fanos lib --corner hot125 -o build/` on the default cell set |
| `make test` | installs and extracts likewise, then runs the test suite |

The command line has five subcommands, each writing under build/ and ending with a one-line reason and a non-zero status on any failed run or bad input. Finished points are kept, and a rerun computes only the missing ones or those whose inputs changed.

| Command | Output |
|---|---|
| `fanos sens --corner hot125` | k of every transistor on every arc over the 4 x 4 sigma index and at the reference point, with the mean shift, sigma and skewness |
| `fanos mc --corner hot125 --samples 200 --seed 11` | per-sample delays and slews at the reference point, and the table of method 1 against method 2 |
| `fanos lib --corner hot125 -o build/` | build/lib/CORNER/CELL.lib and the merged build/lib/fanos_CORNER.lib |
| `fanos ro`, `fanos compare` | exit 2 with "not built yet" |

The default cell set is sets/powertrain.txt. The corners are cold40, hot100, hot125 and hot150, all at ss and 1.60 V. hot150 lies outside the range over which the kit's models were fitted and is labelled model extrapolation wherever it appears.

## 4. Sign-off

`signoff run signoff/fanos.toml` is the project's sign-off. It reads every committed library in lib/ with OpenSTA and Yosys, compares delays and slews with fresh ngspice runs on and between grid points, compares the cold40 tables with the kit's, holds the committed libraries to the ones just rebuilt, and plants the project's faults. Its last line gives the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands in signoff/pending with its reason.

## 5. Tests and CI

`make test` runs the suite. `.ci/run` installs what it uses, runs `make test`, rebuilds the CI sample (`make sample`), checks the built libraries with OpenSTA and Yosys, runs `signoff run signoff/fanos.toml` whole, and prints signoff/pending. It fails when signoff fails or when an accuracy check stands on the list.

The CI sample is dlxtn_1 and inv_1: nominal tables at cold40 and hot125, sensitivities over the sigma index at hot125, and 200 Monte Carlo samples at the reference point. It is shrunk by one measured step. Nine of the sixteen sigma-index points of dlxtn_1, those whose maximum step is small over a long window, cost SHRUNK_COST core-minutes and are read from the committed study in reports/data rather than simulated. The row ci:sample_shrink in signoff/pending records this.

CI_TIME_PLACEHOLDER

## 6. Results

RESULTS_PLACEHOLDER

## 7. Open items

signoff/pending lists every figure not yet met and every item of the specification not built yet, each with its reason. doc/design_review.rst lists the design review's findings with the test or run that covers each.
