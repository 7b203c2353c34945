# Liberty writer test results

## 1. Contents

The files under hot125/ are characterisation results in the form that `fanos lib` reads from build/char/CORNER/CELL.json. Their table values are invented smooth functions of input transition and load, chosen so that no two corners of any table are equal, and they describe no simulated cell. The commit 0000000 marks them as made for the tests.

The table below lists the files.

| File | Arcs | Arcs with LVF tables |
|---|---|---|
| hot125/sky130_fd_sc_hd__dlxtn_1.json | D_Q, GATE_N_Q | D_Q, GATE_N_Q |
| hot125/sky130_fd_sc_hd__inv_1.json | A_Y | A_Y |

## 2. Values

Each arc's ocv_std_dev tables equal its ocv_sigma tables, as method 1 gives both as the square root of the variance. The mean shifts and skewnesses are nonzero at every point, so that both terms enter the skew_normal arrival of the OpenSTA check.
