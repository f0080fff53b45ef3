* ---------------------------------------------------------------------------
* zap_model.sp    positive 2 kV HBM zap on the behavioural model
* ---------------------------------------------------------------------------
* Same zapper, loads and readout as zap.sp, on nicrail_model. Run it from
* the top of the tree after make model:
*   ngspice -b benches/zap_model.sp
* model/check.py runs it with the fitted parameters and its own osdi.
.param vzap=2000 cdecap=100p
.option reltol=1e-4 method=gear
.include model/nicrail_model.sp
.include model/defaults.inc
.include benches/hbm.inc

* macro with its loads
* The pad loads are the kit MIM of fixture.inc as its 2.0 pF at tt, so
* the deck needs no kit models.
.subckt nicrail_model_fixture PAD0 PAD1 VDD VSS cdecap=100p
Xdut     PAD0 PAD1 VDD VSS nicrail_model
Cdecap   VDD  VSS  {max(cdecap, 1f)}
Cload0   PAD0 VSS  2.0p
Cload1   PAD1 VSS  2.0p
.ends nicrail_model_fixture

* zapper, returned to VSS
Xzapper  ZAP 0 hbm_js001 vzap={vzap}
Vmeter   ZAP PAD0 0

Xfix     PAD0 PAD1 VDD VSS nicrail_model_fixture cdecap={cdecap}
Rground  VSS  0  1m
Rfloat   VDD  0  1g
Rfloat1  PAD1 0  1g

.control
pre_osdi build/model/nicrail.osdi
set num_threads=1
tran 2n 3u uic

let rail  = v(vdd) - v(vss)
let pad   = v(pad0) - v(vss)
let gate  = v(xfix.xdut.gate) - v(xfix.xdut.vss_clamp)
meas tran rail_max       max rail
meas tran rail_first_max max rail from=0    to=50n
meas tran rail_hold_max  max rail from=50n
meas tran pad_max        max pad
meas tran pad_hold_max   max pad  from=50n
meas tran gate_peak_v    max gate
meas tran zap_peak_a     max i(vmeter)
echo "rail_peak_v = $&rail_max"
echo "pad_peak_v = $&pad_max"
echo "rail_first_peak_v = $&rail_first_max"
echo "rail_hold_peak_v = $&rail_hold_max"
echo "pad_hold_peak_v = $&pad_hold_max"
.endc
.end
