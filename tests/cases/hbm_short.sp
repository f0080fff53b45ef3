* HBM source into a short
.include ../../benches/hbm.inc
Xzapper  ZAP 0 hbm_js001 vzap=2000
Vshort   ZAP 0 0
.control
set num_threads=1
tran 0.05n 600n uic
linearize i(vshort)
wrdata hbm_short.txt i(vshort)
.endc
.end
