* ---------------------------------------------------------------------------
* thd.sp    pad distortion of a 50 kHz sine from 1 kohm
* ---------------------------------------------------------------------------
.param cdecap=100p
.include benches/fixture.inc

* The operating point gets a 1e12 ohm shunt on every node, because with
* the KLU solver it failed to converge at slow_cold on the schematic. The
* shunt carries 1 pA per volt against the nanoamperes of pad leakage.
.option rshunt=1e12

* supply
Vsupply  SUPPLY 0  {vdd}
Rsupply  SUPPLY S1 1
Lsupply  S1 VDD    5n

* guarded input, 2.8 Vpp at 1.5 V
Vsignal  SIGNAL 0  sin(1.5 1.4 50k)
Rsource  SIGNAL PAD0 1k
Vquiet   QUIET 0   1.5
Rquiet   QUIET PAD1 1k

* macro with its loads
Xfix     PAD0 PAD1 VDD 0 nicrail_fixture cdecap={cdecap}

.control
set num_threads=1
* Tight reltol for the harmonics; abstol and vntol stay at their defaults,
* because with abstol=1e-15 and vntol=1e-9 the operating point failed at
* tt and 3.0 V on the schematic of the continuous hold loop. At the seven
* other points the figure moved by at most 0.02 dB with the defaults.
option reltol=1e-6
save v(pad0)
* linearize keeps the 10 ns grid of the FFT.
tran 10n 60u 0 50n

* last two periods, 1000 samples a period
linearize v(pad0)
wrdata thd_pad.txt v(pad0)
.endc
.end
