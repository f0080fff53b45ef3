* ---------------------------------------------------------------------------
* zap_pairs.sp    2 kV HBM zaps, both polarities, pad to each rail
* ---------------------------------------------------------------------------
* Four separate macros are zapped in one transient, so the four zaps share
* one run and one set of time points. Each pin that is not zapped floats.
.param vzap=2000 cdecap=100p
.include benches/fixture.inc
.include benches/hbm.inc

* positive, PAD0 to VSS
Xzap1    ZAP1 0 hbm_js001 vzap={vzap}
Vmeter1  ZAP1 PAD_A 0
Xfix1    PAD_A PAD1_A VDD_A 0 nicrail_fixture cdecap={cdecap}
Rfloat1a VDD_A 0 1g
Rfloat1b PAD1_A 0 1g

* negative, PAD0 to VSS
Xzap2    ZAP2 0 hbm_js001 vzap={-vzap}
Vmeter2  ZAP2 PAD_B 0
Xfix2    PAD_B PAD1_B VDD_B 0 nicrail_fixture cdecap={cdecap}
Rfloat2a VDD_B 0 1g
Rfloat2b PAD1_B 0 1g

* positive, PAD0 to VDD
Xzap3    ZAP3 0 hbm_js001 vzap={vzap}
Vmeter3  ZAP3 PAD_C 0
Xfix3    PAD_C PAD1_C 0 VSS_C nicrail_fixture cdecap={cdecap}
Rfloat3a VSS_C 0 1g
Rfloat3b PAD1_C 0 1g

* negative, PAD0 to VDD
Xzap4    ZAP4 0 hbm_js001 vzap={-vzap}
Vmeter4  ZAP4 PAD_D 0
Xfix4    PAD_D PAD1_D 0 VSS_D nicrail_fixture cdecap={cdecap}
Rfloat4a VSS_D 0 1g
Rfloat4b PAD1_D 0 1g

.control
set num_threads=1
tran 2n 1u uic

* every pad is taken against its grounded pin, node 0
let pad_a = v(pad_a)
let pad_b = -v(pad_b)
let pad_c = v(pad_c)
let pad_d = -v(pad_d)
meas tran peak_pos_vss max pad_a
meas tran peak_neg_vss max pad_b
meas tran peak_pos_vdd max pad_c
meas tran peak_neg_vdd max pad_d
meas tran hold_pos_vss max pad_a from=50n to=1u
meas tran hold_neg_vss max pad_b from=50n to=1u
meas tran hold_pos_vdd max pad_c from=50n to=1u
meas tran hold_neg_vdd max pad_d from=50n to=1u
echo "pad_peak_v = $&peak_pos_vss"
echo "pad_peak_v = $&peak_neg_vss"
echo "pad_peak_v = $&peak_pos_vdd"
echo "pad_peak_v = $&peak_neg_vdd"
echo "pad_hold_peak_v = $&hold_pos_vss"
echo "pad_hold_peak_v = $&hold_neg_vss"
echo "pad_hold_peak_v = $&hold_pos_vdd"
echo "pad_hold_peak_v = $&hold_neg_vdd"
.endc
.end
