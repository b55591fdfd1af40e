# Monte Carlo: jb_prescaler23 fmax, process + mismatch, with and without body bias

Extracted cell (Magic, coupling C), ngspice 45, TT 27 C, 1.2 V. 100 dies: die i uses `.option seed=1000+i` (i = 0..99). Model `both`: the kit's process statistics (the `*_norm` centres of `.LIB mos_tt_stat` in cornerMOSlv.lib, `sg13g2_moslv_stat.lib`: `gauss()` on the global PSP parameters) together with its mismatch (`sg13g2_moslv_mismatch.lib` + `sg13g2_moslv_mod_mismatch.lib`: `agauss()` on w, l, delvto, factuo of every device instance, the 6 of the cell and the 2 of the load inverter). The kit ships the two as separate sections (`mos_tt_stat`, `mos_tt_mismatch`); this is their union, composed from the kit's files at run time.

Clock: ideal sine, amplitude 0.6 V, offset 0.60 V for /2 and 0.40 V for /3. VBN is the NMOS body (isolated p-well), positive = forward; VNW = VDD. **Judgment: the band method of `sim/prescaler.py` with the inverter load only**: one kit sg13g2_inv_1 on Q, no added capacitance; a point passes when, after 100 input periods, each of 40 output periods lasts N input periods within 5%, judged on Q with hysteresis (0.3/0.7 VDD) and at the inverter's output at VDD/2. The chain load (a second stage on Q) is not simulated here; `reports/tempmap.md` shows at nominal how far it moves the band edges (its `inv / chain load` columns). **fmax: a walk** from F_REF = 8 GHz (/2) and 8 GHz (/3), inside the nominal inverter-load bands of `reports/tempmap.md`: a die that does not divide at F_REF fails that mode at that bias; otherwise up the 0.25 GHz grid, every point checked, to the first failing point, then the 0.05 GHz points after the last passing grid point, in order, to the first failing one; fmax is the last passing point of that contiguous run (`*`: still passing at 20 GHz, where the walk stops). Nothing below F_REF or above the first failure is simulated: a die whose band lies wholly above or below F_REF counts as failing, and a band that resumes above a gap is not seen. **Same die for every bias**: all runs of one die are separate ngspice runs with the same seed and a netlist that differs only in source values; every run prints its drawn devices (w, l, delvto, factuo of all 8 devices, 5 global parameters) and the script stops if any run of a die differs from its first run. Here 10977 runs, 100 dies: all agreed.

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

Mean, sigma and mean - 3 sigma over the dies that divide (normal approximation); min and 5th percentile are of the samples. Fail: the die does not divide at F_REF.

| mode | VBN V | dividing | fail | mean GHz | sigma GHz | sigma % | mean - 3 sigma GHz | min GHz | 5th pct GHz |
|---|---|---|---|---|---|---|---|---|---|
| /2 | -0.30 | 84 | 16 (16%) | 10.21 | 1.35 | 13.2% | 6.16 | 8.00 | 8.21 |
| /2 | +0.00 | 96 | 4 (4%) | 11.14 | 1.28 | 11.5% | 7.31 | 8.05 | 8.64 |
| /2 | +0.15 | 99 | 1 (1%) | 11.62 | 1.16 | 10.0% | 8.12 | 8.25 | 9.41 |
| /2 | +0.30 | 100 | 0 (0%) | 12.05 | 1.00 | 8.3% | 9.06 | 8.60 | 10.13 |
| /2 | best per die | 100 | 0 (0%) | 12.07 | 1.00 | 8.3% | 9.08 | 8.60 | 10.13 |
| /3 | -0.30 | 53 | 47 (47%) | 9.98 | 1.53 | 15.3% | 5.39 | 8.00 | 8.10 |
| /3 | +0.00 | 72 | 28 (28%) | 11.06 | 1.47 | 13.3% | 6.66 | 8.00 | 8.18 |
| /3 | +0.15 | 77 | 23 (23%) | 11.05 | 1.52 | 13.8% | 6.49 | 8.00 | 8.14 |
| /3 | +0.30 | 55 | 45 (45%) | 11.65 | 1.28 | 11.0% | 7.82 | 8.00 | 8.57 |
| /3 | best per die | 96 | 4 (4%) | 11.83 | 1.06 | 8.9% | 8.66 | 8.25 | 9.51 |

Best per die: each die takes, per mode, the bias of {-0.30, +0.00, +0.15, +0.30} V with the highest fmax. Chosen biases: /2: -0.30 V x 1, +0.00 V x 2, +0.15 V x 5, +0.30 V x 92; /3: -0.30 V x 9, +0.00 V x 14, +0.15 V x 22, +0.30 V x 51.

### Failures and walks

Fail: the die does not divide with the wanted ratio at F_REF; what it does there instead is the ratio on which Q and the inverter's output agree (`.` = they disagree or neither divides evenly). Simulations: the points walked per die, mode and bias.

| mode | VBN V | fail | failing dies show at F_REF | reach the top | simulations per walk: mean, max |
|---|---|---|---|---|---|
| /2 | -0.30 | 16 | . x 16 | 0 | 11.3, 24 |
| /2 | +0.00 | 4 | . x 4 | 0 | 16.2, 27 |
| /2 | +0.15 | 1 | . x 1 | 0 | 18.7, 27 |
| /2 | +0.30 | 0 | - | 0 | 20.5, 29 |
| /3 | -0.30 | 47 | . x 46, 2 x 1 | 0 | 7.0, 24 |
| /3 | +0.00 | 28 | . x 23, 2 x 5 | 0 | 12.3, 25 |
| /3 | +0.15 | 23 | . x 14, 2 x 9 | 0 | 13.0, 25 |
| /3 | +0.30 | 45 | . x 21, 2 x 24 | 0 | 10.8, 25 |

### Both modes with one bias per die

The mode switches at run time; the bias is trimmed once per die. Per die, min(fmax /2, fmax /3) at a fixed VBN, and with the VBN (of those above) that maximizes it.

| VBN V | dies dividing in both modes | mean GHz | sigma GHz | mean - 3 sigma GHz | min GHz |
|---|---|---|---|---|---|
| -0.30 | 53 | 9.84 | 1.48 | 5.40 | 8.00 |
| +0.00 | 72 | 10.86 | 1.40 | 6.66 | 8.00 |
| +0.15 | 77 | 10.88 | 1.45 | 6.53 | 8.00 |
| +0.30 | 55 | 11.45 | 1.24 | 7.72 | 8.00 |
| best per die | 96 | 11.67 | 1.03 | 8.58 | 8.25 |

Chosen common biases: -0.30 V x 9, +0.00 V x 14, +0.15 V x 22, +0.30 V x 51, none x 4.

## Does forward bias recover the slow tail?

**/2.** mean - 3 sigma: 7.31 GHz at VBN 0 -> 9.06 GHz at +0.30 V; slowest die 8.05 -> its own fmax at +0.30 V 9.70 GHz. Per-die gain fmax(+0.3)/fmax(0) - 1: mean +10.1%, min -5.7%, max +27.9% (96 dies dividing at both); on the slowest tenth at VBN 0 (9 dies): mean +23.3%. Sigma 1.28 -> 1.00 GHz. Dies dividing at 0 V but not at +0.3 V: 0; the reverse: 4. With the best bias per die: mean - 3 sigma 9.08 GHz, slowest die 8.60 GHz.

**/3.** mean - 3 sigma: 6.66 GHz at VBN 0 -> 7.82 GHz at +0.30 V; slowest die 8.00 -> its own fmax at +0.30 V 13.25 GHz. Per-die gain fmax(+0.3)/fmax(0) - 1: mean +12.8%, min -34.3%, max +65.6% (40 dies dividing at both); on the slowest tenth at VBN 0 (4 dies): mean +47.4%. Sigma 1.47 -> 1.28 GHz. Dies dividing at 0 V but not at +0.3 V: 32; the reverse: 15. With the best bias per die: mean - 3 sigma 8.66 GHz, slowest die 8.25 GHz.

![fmax histograms](mc.png)

## Per-die rows

`mc_samples.csv`: one row per die (seed, the fingerprint of the extracted netlist (sha256, 16 hex digits), the drawn global parameters, X0/X1 delvto, X0 factuo, fmax in GHz per mode and bias (`-` = fails at F_REF, `*` = reaches the top), then the walk per mode and bias (`walk` columns): one character per 0.25 GHz point from F_REF, then `/` and one per 0.05 GHz point after the last passing grid point (the ratio on which Q and the inverter's output agree, `.` = none). CI (`tests/test_mc.py`) regenerates the first 1 die at VBN 0 and +0.3 V, both modes, from a fresh extraction and compares them with these rows; `make mc-check` does the same for 5 dies and every bias. The run is deterministic: from the same netlist the walks and fmax are identical and are compared exactly. Extractions are canonical (sim/divbench.py sorts the capacitors Magic lists in a varying order); a netlist from another layout or tool version changes ngspice's round-off and can flip a marginal point; against another netlist fmax must agree within one fine step (0.05 GHz) and the walk's 0.25 GHz part exactly (a flip of the last fine point only). The drawn parameters agree to 6 digits.

## Bench: the decks of one point

Every line of the deck ngspice runs, the netlist's and the kit's model folders left out. The other points differ in the frequency (VCK, .tran, the meas windows), the bias (VBN), the mode (VOFF, the run's length: .tran and the meas windows); die i in the seed (`.option seed`) only.

Die 0 (seed 1000), model `both`, /2 at 0.60 V, 8 GHz, VBN +0.00 V:

```spice
* band method point
.option seed=1000
* process: the kit's mos_tt_stat centres and its stat file
.param sg13g2_lv_nmos_vfbo_norm   = 1.0
.param sg13g2_lv_nmos_ctl_norm    = 1.2080
.param sg13g2_lv_nmos_rsw1_norm   = 0.7200
.param sg13g2_lv_nmos_muew_norm   = 0.8500
.param sg13g2_lv_nmos_dphibo_norm = 0.9915
.param sg13g2_lv_nmos_dphibl_norm = 0.9693
.param sg13g2_lv_nmos_dphibw_norm = 0.9749
.param sg13g2_lv_nmos_dphiblw_norm= 0.9754
.param sg13g2_lv_nmos_themuo_norm = 0.8757
.param sg13g2_lv_nmos_thesatl_norm= 0.7850
.param sg13g2_lv_nmos_thesatw_norm= 1.5000
.param sg13g2_lv_nmos_thesatlw_norm= 0.6127
.param sg13g2_lv_nmos_toxo_norm   = 1.0000
.param sg13g2_lv_nmos_toxovo_norm = 1.0000
.param sg13g2_lv_nmos_cjorbot_norm= 1.0000
.param sg13g2_lv_nmos_cjorsti_norm= 1.0000
.param sg13g2_lv_nmos_cjorgat_norm= 1.0000
.param sg13g2_lv_pmos_vfbo_norm   = 1.0
.param sg13g2_lv_pmos_ctl_norm    = 1.9570
.param sg13g2_lv_pmos_rsw1_norm   = 0.7720
.param sg13g2_lv_pmos_muew_norm   = 1.0520
.param sg13g2_lv_pmos_dphibo_norm = 0.9050
.param sg13g2_lv_pmos_dphibl_norm = 0.8550
.param sg13g2_lv_pmos_dphibw_norm = -1.5800
.param sg13g2_lv_pmos_dphiblw_norm= 1.0000
.param sg13g2_lv_pmos_themuo_norm = 0.9580
.param sg13g2_lv_pmos_thesatl_norm= 0.5510
.param sg13g2_lv_pmos_thesatw_norm= 1.0800
.param sg13g2_lv_pmos_thesatlw_norm= 1.0000
.param sg13g2_lv_pmos_toxo_norm   = 1.0000
.param sg13g2_lv_pmos_toxovo_norm = 1.0000
.param sg13g2_lv_pmos_cjorbot_norm= 1.0000
.param sg13g2_lv_pmos_cjorsti_norm= 1.0000
.param sg13g2_lv_pmos_cjorgat_norm= 1.0000
.param sg13g2_lv_svaricap_lap   = 1.082
.param sg13g2_lv_svaricap_toxo  = 1
.include sg13g2_moslv_stat.lib
* mismatch: the kit's mismatch parameters and its mismatch device subcircuits
.include sg13g2_moslv_mismatch.lib
.include sg13g2_moslv_mod_mismatch.lib
* the drawn global parameters, printed after the run
VG0 g0 0 'sg13g2_lv_nmos_ctl'
VG1 g1 0 'sg13g2_lv_nmos_vfbo'
VG2 g2 0 'sg13g2_lv_pmos_ctl'
VG3 g3 0 'sg13g2_lv_pmos_vfbo'
VG4 g4 0 'sg13g2_lv_pmos_muew'
.temp 27
.include chk_jb_prescaler23.pex.spice
.include sg13g2_stdcell.spice
VDD vdd 0 1.2
VBN vbn 0 0.0
VOFF ckoff 0 0.6
VCK ck ckoff SIN(0 0.6 8000000000.0)
XDUT1 0 vdd 0 ck q vbn vdd chk_jb_prescaler23
XLOAD y q vdd 0 sg13g2_inv_1
.tran 2.5000000000000003e-12 2.3250000000000003e-08
.control
run
meas tran iavg avg i(VDD) from=1.2500000000000001e-08 to=2.3250000000000003e-08
meas tran ibn avg i(VBN) from=1.2500000000000001e-08 to=2.3250000000000003e-08
wrdata out.txt v(q) v(y)
print v(g0)[0]
print v(g1)[0]
print v(g2)[0]
print v(g3)[0]
print v(g4)[0]
show all : w l delvto factuo
.endc
.end
```

Regenerate: `make mc` (10977 simulations, 4 ngspice processes, one thread each, pinned to CPUs 2,3,6,7).
