# Level 1 device fits at tt

This report was written by `make fits` at commit aa6b1bf.
Each device was swept alone in ngspice with the kit's models at the tt corner, 25 C and a VDD of 1.8 V, with source and bulk tied together. The sweep is a transfer curve (ID against VGS at VDS = VDD) and output curves (ID against VDS) at six gate voltages from 0.9 V to 1.8 V.

## Fitted values

| device | type | W/L (µm) | KP (µA/V²) | k (µA/V²) | VTO (V) | LAMBDA (1/V) | KP with LAMBDA = 0 (µA/V²) |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | nmos | 0.65/0.15 | 57.73 | 250.2 | 0.4057 | 0.1720 | 75.61 |
| sky130_fd_pr__pfet_01v8_hvt | pmos | 1/0.15 | 21.59 | 143.9 | -0.6704 | 0.3003 | 33.25 |

VTO and KP come from a least-squares line of sqrt(ID) against VGS over the window of the transfer curve. The line crosses zero at VTO, and its slope s gives k = 2 s² / (1 + LAMBDA VDD) and KP = k L/W.
LAMBDA is fitted to the output curves whose gate voltage lies in the window, over the points that the level 1 rule calls saturated (VDS at or above VGS - VTO). A line through each curve gives a slope and an intercept, and LAMBDA is the least-squares ratio of the slopes to the intercepts, so that each curve weighs by its current.
The last column is the KP of a level 1 model without LAMBDA that gives the same saturation current at VDS = VDD. Use it with formulas that assume LAMBDA = 0, such as the discharge time of the Shichman-Hodges model.

## Window and residuals

The window runs down the transfer curve from VGS = VDD for as long as the current stays at or above 10% of its value at VDD. Below that the device leaves strong inversion and sqrt(ID) bends away from a line. For the n-channel device the edge falls near VDD/2, so the window spans the gate drive of the second half of an input edge, while a cell's output makes most of its swing.
The residuals are the RMS relative error of the level 1 current against ngspice. The window residual is taken over the points of the fit (transfer points and saturated output points), the sweep residual over every point of the sweep that carries at least 1% of the current at VGS = VDS = VDD. Points below that floor, in the subthreshold tail and near VDS = 0, have no meaningful relative error.

| device | window VGS (V) | fit points | RMS error in window | sweep points | RMS error over sweep |
|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 0.90 to 1.80 | 46 + 106 | 27.4% | 272 | 46.3% |
| sky130_fd_pr__pfet_01v8_hvt | 1.06 to 1.80 | 38 + 106 | 12.2% | 261 | 45.9% |

## Other windows

The same sweeps fitted with other window edges show the trade. A narrower window fits the top of the transfer curve better, but its line puts VTO well below the device's threshold and the error over the rest of the sweep grows. A wider one lowers the sweep error by taking in moderate-inversion points, whose currents are a few percent of the switching current. The window error jumps when an output curve enters or leaves the window, because the lowest curve in the window carries most of that error.

| device | edge (% of ID at VDD) | window VGS (V) | VTO (V) | KP (µA/V²) | LAMBDA (1/V) | RMS error in window | RMS error over sweep |
|---|---|---|---|---|---|---|---|
| sky130_fd_pr__nfet_01v8 | 5 | 0.82 to 1.80 | 0.4500 | 62.66 | 0.1732 | 22.5% | 36.0% |
| sky130_fd_pr__nfet_01v8 | 25 | 1.08 to 1.80 | 0.3010 | 48.53 | 0.1690 | 8.4% | 72.1% |
| sky130_fd_pr__nfet_01v8 | 50 | 1.34 to 1.80 | 0.1548 | 40.01 | 0.1551 | 0.8% | 109.2% |
| sky130_fd_pr__pfet_01v8_hvt | 5 | 0.98 to 1.80 | -0.6898 | 22.57 | 0.3003 | 10.5% | 35.9% |
| sky130_fd_pr__pfet_01v8_hvt | 25 | 1.22 to 1.80 | -0.6194 | 19.58 | 0.2911 | 4.5% | 74.9% |
| sky130_fd_pr__pfet_01v8_hvt | 50 | 1.44 to 1.80 | -0.5250 | 16.70 | 0.2768 | 1.8% | 133.1% |
