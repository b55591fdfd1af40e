# Monte Carlo: jb_prescaler23 fmax, process + mismatch, with and without body bias

Extracted cell (Magic, coupling C), ngspice 45, TT 27 C, 1.2 V. 100 dies: die i uses `.option seed=1000+i` (i = 0..99). Model `both`: the kit's process statistics (the `*_norm` centres of `.LIB mos_tt_stat` in cornerMOSlv.lib, `sg13g2_moslv_stat.lib`: `gauss()` on the global PSP parameters) together with its mismatch (`sg13g2_moslv_mismatch.lib` + `sg13g2_moslv_mod_mismatch.lib`: `agauss()` on w, l, delvto, factuo of every device instance, the 6 of the cell and the 2 of the load inverter). The kit ships the two as separate sections (`mos_tt_stat`, `mos_tt_mismatch`); this is their union, composed from the kit's files at run time.

Clock: ideal sine, amplitude 0.6 V, offset 0.60 V for /2 and 0.40 V for /3. VBN is the NMOS body (isolated p-well), positive = forward; VNW = VDD. Load: one kit sg13g2_inv_1 + 2 fF. The counted ratio is recorded at each grid frequency (1 to 23 GHz, ratio 1.3; the `grid` columns of the CSV). fmax: upper edge of the highest run of grid points with the wanted ratio, then 5 bisection steps (0.8 %). `reports/tempmap.md` takes the longest run instead; both agree when the band is one run (the nominal die, checked in CI against the TT 27 C row there), but a die with a hole in its band would be called slow by the longest run, so holes are counted apart below. **Same die for every bias**: all runs of one die are separate ngspice runs with the same seed and a netlist that differs only in source values; every run prints its drawn devices (w, l, delvto, factuo of all 8 devices, 5 global parameters) and the script stops if any run of a die differs from its first run. Here 14075 runs, 100 dies: all agreed.

## The draw varies the devices

| parameter | mean | sigma | min | max |
|---|---|---|---|---|
| global sg13g2_lv_nmos_ctl | 1.2377 | 0.1945 | 0.8504 | 1.7085 |
| global sg13g2_lv_nmos_vfbo | 0.9996 | 0.0046 | 0.9846 | 1.0108 |
| global sg13g2_lv_pmos_ctl | 1.9641 | 0.3378 | 1.1869 | 2.6972 |
| global sg13g2_lv_pmos_vfbo | 0.9999 | 0.0048 | 0.9874 | 1.0104 |
| global sg13g2_lv_pmos_muew | 1.0520 | 0.0000 | 1.0520 | 1.0520 |
| X0 (nmos) delvto | -0.00090 | 0.01344 | -0.03101 | 0.02789 |
| X1 (pmos) delvto | -0.00044 | 0.00561 | -0.01523 | 0.01170 |
| X0 (nmos) factuo | 0.99888 | 0.01497 | 0.96466 | 1.03343 |

`sg13g2_lv_pmos_muew` does not vary: the kit's sg13g2_moslv_stat.lib writes `gauss(sg13g2_lv_pmos_muew_norm, 0.0235  num_sigmas)` (no comma), which ngspice evaluates to the centre (1.0520 in every die here). Reported, not patched: the kit's model is used as it is.

## fmax per mode and bias

Mean, sigma and mean - 3 sigma over the dies that divide (normal approximation); min and 5th percentile are of the samples. Fail: no grid frequency from 1 to 23 GHz divides with the exact ratio.

| mode | VBN V | dividing | fail | mean GHz | sigma GHz | sigma % | mean - 3 sigma GHz | min GHz | 5th pct GHz |
|---|---|---|---|---|---|---|---|---|---|
| /2 | -0.30 | 100 | 0 (0%) | 10.63 | 2.07 | 19.4% | 4.44 | 6.59 | 7.51 |
| /2 | +0.00 | 100 | 0 (0%) | 12.14 | 1.92 | 15.8% | 6.37 | 7.70 | 8.77 |
| /2 | +0.15 | 100 | 0 (0%) | 12.77 | 1.71 | 13.4% | 7.64 | 8.36 | 9.67 |
| /2 | +0.30 | 100 | 0 (0%) | 13.30 | 1.44 | 10.8% | 8.99 | 9.30 | 10.67 |
| /2 | best per die | 100 | 0 (0%) | 13.30 | 1.44 | 10.8% | 8.99 | 9.30 | 10.67 |
| /3 | -0.30 | 98 | 2 (2%) | 10.26 | 2.01 | 19.6% | 4.23 | 5.41 | 6.75 |
| /3 | +0.00 | 89 | 11 (11%) | 11.03 | 1.79 | 16.2% | 5.67 | 6.59 | 8.16 |
| /3 | +0.15 | 80 | 20 (20%) | 11.86 | 1.69 | 14.3% | 6.78 | 7.45 | 8.83 |
| /3 | +0.30 | 68 | 32 (32%) | 11.80 | 1.94 | 16.4% | 5.98 | 8.16 | 8.32 |
| /3 | best per die | 100 | 0 (0%) | 12.55 | 1.26 | 10.0% | 8.78 | 8.50 | 10.95 |

Best per die: each die takes, per mode, the bias of {-0.30, +0.00, +0.15, +0.30} V with the highest fmax. Chosen biases: /2: +0.30 V x 100; /3: -0.30 V x 4, +0.00 V x 15, +0.15 V x 29, +0.30 V x 52.

### Holes and failures

Hole: the wanted ratio at some grid frequency, then not at a higher one, then again (more than one run); the die then does not divide at some frequency below its fmax. Fail: no grid frequency gives the wanted ratio; what such dies do instead is the ratio counted most often on their grid (`.` = none).

| mode | VBN V | dies with a hole | hole frequencies GHz (grid) | highest run one grid point | fail | failing dies divide instead by |
|---|---|---|---|---|---|---|
| /2 | -0.30 | 0 | - | 0 | 0 | - |
| /2 | +0.00 | 3 | 6.3 x 3 | 0 | 0 | - |
| /2 | +0.15 | 7 | 6.3 x 7 | 0 | 0 | - |
| /2 | +0.30 | 16 | 6.3 x 16 | 0 | 0 | - |
| /3 | -0.30 | 6 | 8.2 x 6 | 18 | 2 | 2 x 2 |
| /3 | +0.00 | 4 | 6.3 x 1, 8.2 x 2, 10.6 x 1 | 23 | 11 | 2 x 11 |
| /3 | +0.15 | 2 | 10.6 x 2 | 29 | 20 | 2 x 20 |
| /3 | +0.30 | 0 | - | 33 | 32 | 2 x 32 |

### Both modes with one bias per die

The mode switches at run time; the bias is trimmed once per die. Per die, min(fmax /2, fmax /3) at a fixed VBN, and with the VBN (of those above) that maximizes it.

| VBN V | dies dividing in both modes | mean GHz | sigma GHz | mean - 3 sigma GHz | min GHz |
|---|---|---|---|---|---|
| -0.30 | 98 | 10.05 | 1.92 | 4.28 | 5.41 |
| +0.00 | 89 | 10.88 | 1.75 | 5.62 | 6.59 |
| +0.15 | 80 | 11.72 | 1.70 | 6.61 | 7.45 |
| +0.30 | 68 | 11.70 | 1.94 | 5.87 | 8.16 |
| best per die | 100 | 12.46 | 1.31 | 8.54 | 8.50 |

Chosen common biases: -0.30 V x 4, +0.00 V x 15, +0.15 V x 29, +0.30 V x 52.

## Does forward bias recover the slow tail?

**/2.** mean - 3 sigma: 6.37 GHz at VBN 0 -> 8.99 GHz at +0.30 V; slowest die 7.70 -> its own fmax at +0.30 V 9.30 GHz. Per-die gain fmax(+0.3)/fmax(0) - 1: mean +10.5%, min +0.8%, max +22.7% (100 dies dividing at both); on the slowest tenth at VBN 0 (10 dies): mean +20.9%. Sigma 1.92 -> 1.44 GHz. With the best bias per die: mean - 3 sigma 8.99 GHz, slowest die 9.30 GHz.

**/3.** mean - 3 sigma: 5.67 GHz at VBN 0 -> 5.98 GHz at +0.30 V; slowest die 6.59 -> its own fmax at +0.30 V 8.50 GHz. Per-die gain fmax(+0.3)/fmax(0) - 1: mean +11.6%, min -33.1%, max +80.5% (62 dies dividing at both); on the slowest tenth at VBN 0 (6 dies): mean +51.7%. Sigma 1.79 -> 1.94 GHz. Dies dividing at 0 V but not at +0.3 V: 27; the reverse: 6. With the best bias per die: mean - 3 sigma 8.78 GHz, slowest die 8.50 GHz.

![fmax histograms](mc.png)

## Per-die rows

`mc_samples.csv`: one row per die (seed, the drawn global parameters, X0/X1 delvto, X0 factuo, fmax in GHz per mode and bias (`-` = no grid frequency gives the ratio, `*` = reaches the grid top), then the counted ratio at each of the 13 grid frequencies per mode and bias (`grid` columns, `.` = no exact ratio). CI (`tests/test_mc.py`) regenerates the first 2 dies at VBN 0 and +0.3 V, both modes, from a fresh extraction and compares them with these rows: fmax within 1% (the last bisection step is 0.82 %: a rerun on the same extraction is identical, a fresh Magic extraction lists the capacitors in another order and may flip only a marginal last step), the grid columns exactly, the drawn parameters to 6 digits. `make mc-check` does the same for 5 dies and every bias.

Regenerate: `make mc` (59 min, 14075 simulations, 3 ngspice processes pinned to CPUs 2,3,4,5,6,7).
