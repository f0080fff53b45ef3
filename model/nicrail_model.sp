* ---------------------------------------------------------------------------
* nicrail_model.sp    behavioural nicrail macro on the model blocks
* ---------------------------------------------------------------------------
* Needs build/model/nicrail.osdi loaded before the netlist is read. Every
* model parameter is a .param here, so a fit can override it.

* ---------------------------------------------------------------------------
* Parameters at tt
* ---------------------------------------------------------------------------
.param steer_p_is    = 8.5e-17   steer_p_n     = 1.0      steer_p_ik    = 0.245
.param steer_p_rs    = 1.95      steer_p_cj    = 1.06p
.param steer_n_is    = 6.95e-16  steer_n_n     = 1.013    steer_n_ik    = 0.8
.param steer_n_rs    = 0.776     steer_n_cj    = 5.83p
.param clamp_k       = 3.55      clamp_vth     = 0.60     clamp_lambda  = 0.08
.param clamp_nsub    = 1.4       clamp_cgs     = 26p      clamp_cgd     = 3.1p
.param trigger_tau   = 105n      trigger_ftrip = 0.4      trigger_wtrip = 0.1
.param trigger_idrv  = 12m       trigger_vdrv  = 0.25
.param hold_vhold    = 4.21      hold_gm       = 2m       hold_isrc     = 100u
.param hold_isnk     = 70u       hold_irel     = 180u     hold_cmiller  = 16p

* ---------------------------------------------------------------------------
* Model cards
* ---------------------------------------------------------------------------
.model nicrail_steer_tt nicrail_steer_model
+ p_is={steer_p_is} p_n={steer_p_n} p_ik={steer_p_ik} p_rs={steer_p_rs} p_cj={steer_p_cj}
+ n_is={steer_n_is} n_n={steer_n_n} n_ik={steer_n_ik} n_rs={steer_n_rs} n_cj={steer_n_cj}

.model nicrail_clamp_tt nicrail_clamp_model
+ k={clamp_k} vth={clamp_vth} lambda={clamp_lambda} nsub={clamp_nsub}
+ cgs={clamp_cgs} cgd={clamp_cgd}

.model nicrail_trigger_tt nicrail_trigger_model
+ tau={trigger_tau} ftrip={trigger_ftrip} wtrip={trigger_wtrip}
+ idrv={trigger_idrv} vdrv={trigger_vdrv}

.model nicrail_hold_tt nicrail_hold_model
+ vhold={hold_vhold} gm={hold_gm} isrc={hold_isrc} isnk={hold_isnk}
+ irel={hold_irel} cmiller={hold_cmiller}

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------
.subckt nicrail_model PAD0 PAD1 VDD VSS

* steering at the pads
Nsteer0  PAD0 VDD VSS  nicrail_steer_tt
Nsteer1  PAD1 VDD VSS  nicrail_steer_tt

* rail wire loads to the clamp
Rwire_vdd   VDD       VDD_CLAMP  0.25
Rwire_vss   VSS       VSS_CLAMP  0.25
Cwire       VDD_CLAMP VSS_CLAMP  0.2p

* Kelvin sense lines
Rsense_vdd  VDD       VDD_SENSE  25
Rsense_vss  VSS       VSS_SENSE  25

* clamp, trigger and hold at the far end
* The hold model senses and drives on the sense lines. Its currents stay
* under 0.3 mA, which drops under 10 mV in the 25 ohm lines.
Nclamp   VDD_CLAMP GATE      VSS_CLAMP  nicrail_clamp_tt
Ntrigger VDD_CLAMP VSS_CLAMP GATE       nicrail_trigger_tt
Nhold    VDD_SENSE VSS_SENSE GATE       nicrail_hold_tt

.ends nicrail_model
