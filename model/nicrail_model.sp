* ---------------------------------------------------------------------------
* nicrail_model.sp    behavioural nicrail macro on the model blocks
* ---------------------------------------------------------------------------
* Needs build/model/nicrail.osdi loaded before the netlist is read, and one
* parameter file included beside it: model/defaults.inc, or the
* model_params.inc that the fit writes.

* ---------------------------------------------------------------------------
* Model cards
* ---------------------------------------------------------------------------
.model model_steer nicrail_steer_model
+ p_is={steer_p_is} p_n={steer_p_n} p_ik={steer_p_ik} p_rs={steer_p_rs} p_cj={steer_p_cj}
+ n_is={steer_n_is} n_n={steer_n_n} n_ik={steer_n_ik} n_rs={steer_n_rs} n_cj={steer_n_cj}

.model model_clamp nicrail_clamp_model
+ k={clamp_k} vth={clamp_vth} lambda={clamp_lambda} nsub={clamp_nsub}
+ cgs={clamp_cgs} cgd={clamp_cgd}

* The clamp's drain junction is the VSS-side junction of a steering
* module whose other junction is shorted, PAD and VDD being one node.
.model model_clamp_junction nicrail_steer_model
+ p_is=1e-20 p_rs=0 p_cj=0
+ n_is={clamp_d_is} n_n={clamp_d_n} n_ik={clamp_d_ik} n_rs={clamp_d_rs} n_cj=0

.model model_trigger nicrail_trigger_model
+ tau={trigger_tau} ftrip={trigger_ftrip} wtrip={trigger_wtrip}
+ kdrv={trigger_kdrv} vtdrv={trigger_vtdrv} vdrv={trigger_vdrv}

.model model_hold nicrail_hold_model
+ vhold={hold_vhold} i0={hold_i0} ve={hold_ve} isrc={hold_isrc} isnk={hold_isnk}
+ irel={hold_irel} cmiller={hold_cmiller}
+ vflag={hold_vflag} vfall={hold_vfall} tflag={hold_tflag}

* ---------------------------------------------------------------------------
* Macro
* ---------------------------------------------------------------------------
.subckt nicrail_model PAD0 PAD1 VDD VSS

* steering at the pads
Nsteer0  PAD0 VDD VSS  model_steer
Nsteer1  PAD1 VDD VSS  model_steer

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
Nclamp   VDD_CLAMP GATE      VSS_CLAMP  model_clamp
Njunc    VDD_CLAMP VDD_CLAMP VSS_CLAMP  model_clamp_junction
Ntrigger VDD_CLAMP VSS_CLAMP GATE       model_trigger
Nhold    VDD_SENSE VSS_SENSE GATE       model_hold

.ends nicrail_model
