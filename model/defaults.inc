* ---------------------------------------------------------------------------
* defaults.inc    model parameters at tt
* ---------------------------------------------------------------------------
* Written by model/fit.py as model_params.inc in the model_check run at tt
* on the extracted cells, and copied here for the model sweeps:
*   signoff sim signoff/nicrail.toml model_check --corner tt
.param steer_p_is     = 9.574243e-17
.param steer_p_n      = 1.008432e+00
.param steer_p_ik     = 6.472896e-01
.param steer_p_rs     = 1.995592e+00
.param steer_p_cj     = 9.104730e-13
.param steer_n_is     = 2.415450e-15
.param steer_n_n      = 1.035281e+00
.param steer_n_ik     = 2.670000e+00
.param steer_n_rs     = 7.867378e-01
.param steer_n_cj     = 7.144930e-12
.param clamp_k        = 3.501603e+00
.param clamp_vth      = 5.836884e-01
.param clamp_lambda   = 5.724777e-02
.param clamp_cgs      = 1.226906e-11
.param clamp_cgd      = 3.033350e-12
.param clamp_d_is     = 6.618341e-16
.param clamp_d_n      = 1.012977e+00
.param clamp_d_ik     = 5.901709e-01
.param clamp_d_rs     = 2.614555e-01
.param trigger_tau    = 1.407931e-07
.param trigger_ftrip  = 3.809593e-01
.param trigger_kdrv   = 9.119216e-05
.param trigger_vtdrv  = -1.546794e+00
.param hold_vhold     = 4.185926e+00
.param hold_i0        = 1.243917e-05
.param hold_ve        = 6.397518e-02
.param hold_isrc      = 1.747204e-05
.param hold_isnk      = 4.484939e-05
.param hold_irel      = 2.230876e-04
.param hold_cmiller   = 1.600600e-11
.param hold_vflag     = 4.262079e+00
.param hold_vfall     = 3.945509e+00
.param hold_tflag     = 1.010475e-08
.param clamp_nsub     = 1.400000e+00
.param trigger_wtrip  = 1.000000e-01
.param trigger_vdrv   = 2.500000e-01
