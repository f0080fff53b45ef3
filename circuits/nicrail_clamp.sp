* ---------------------------------------------------------------------------
* nicrail_clamp.sp    shared rail clamp
* ---------------------------------------------------------------------------
* Fingers are kept at 20 per instance. The kit model adds a gate resistance
* of 35 ohm for every finger in series, so 100 fingers of 10 um would put
* 3.5 kohm in front of each instance and slow the gate drive.
.subckt nicrail_clamp VDD VSS GATE

* 16 x 1000 um, 20 fingers of 50 um
XM1  VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM2  VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM3  VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM4  VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM5  VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM6  VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM7  VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM8  VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM9  VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM10 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM11 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM12 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM13 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM14 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM15 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering
XM16 VDD GATE VSS VSS sg13_hv_nmos w=1000u l=0.45u ng=20    $ 16000 um total, pad peak with 3.6 V of steering

.ends nicrail_clamp
