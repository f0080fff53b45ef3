* ---------------------------------------------------------------------------
* nicrail_steer.sp    pad steering junctions to both rails
* ---------------------------------------------------------------------------
* Each device is drawn as 10 um single fingers with taps between them, and
* simulated that way through m. The kit model scales the well resistance
* with the finger count of one device, so a single 100-finger device would
* drop several volts more than the same fingers with their own taps.
*
* Source and drain both sit on the pad, so the gate-off channel carries no
* current and both junctions conduct. Leakage is then gate-induced drain
* leakage of the PMOS edges, about 44 nA per 1000 um at ff, 3.6 V, 125 C.
.subckt nicrail_steer PAD VDD VSS

* pad to VDD
XMP PAD VDD PAD VDD sg13_hv_pmos w=10u l=0.4u ng=1 m=100    $ 1000 um, hot GIDL sets the ceiling

* pad to VSS
XMN PAD VSS PAD VSS sg13_hv_nmos w=10u l=0.45u ng=1 m=400   $ 4000 um, negative zap drop under 2 V

.ends nicrail_steer
