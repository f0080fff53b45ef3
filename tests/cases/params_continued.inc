* ---------------------------------------------------------------------------
* params_continued.inc    every model parameter, some on continuation lines
* ---------------------------------------------------------------------------
.param steer_p_is = 8.5e-17
+ steer_p_n = 1.0 steer_p_ik = 0.245 steer_p_rs = 1.95 steer_p_cj = 1.06p
.param steer_n_is = 6.95e-16 steer_n_n = 1.013 steer_n_ik = 0.8
+ steer_n_rs = 0.776 steer_n_cj = {2 * 2.915p}
.param clamp_k = 3.55 clamp_vth = 0.60 clamp_lambda = 0.08
.param clamp_nsub = 1.4 clamp_cgs = 26p clamp_cgd = 3.1p
.param clamp_d_is = 6.6e-16 clamp_d_n = 1.01
+ clamp_d_ik = 0.59 clamp_d_rs = 0.26
.param trigger_tau = 105n trigger_ftrip = 0.4 trigger_wtrip = 0.1
.param trigger_kdrv = 0.12m trigger_vtdrv = -1.28 trigger_vdrv = 0.25
.param hold_vhold = 4.19 hold_i0 = 12u hold_ve = 64m
+ hold_isrc = 17u hold_isnk = 45u
.param hold_irel = 220u hold_cmiller = 16p
.param hold_vflag = 4.26 hold_vfall = 3.95 hold_tflag = 10n
