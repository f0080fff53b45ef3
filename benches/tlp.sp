* ---------------------------------------------------------------------------
* tlp.sp    100 ns transmission-line pulse, PAD0 to VSS
* ---------------------------------------------------------------------------
* A 50 ohm line charged to 50 itlp volts, drawn as a PWL source through
* 50 ohm, so itlp is the pulse current into a short and a negative itlp
* gives a negative pulse. The pulse starts at 10 ns and rises in 2 ns,
* falls from 110 ns in 2 ns, and is 100 ns wide between its 50% points
* (11 ns and 111 ns). Voltage and current are averaged over 70 to 90% of
* the pulse, 81 to 101 ns. model/tlp.py runs the same pulse and window on
* the behavioural model and checks that this deck still agrees with it.
.param itlp=1 cdecap=100p
.param vline={50*itlp}
.include benches/fixture.inc

* charged line, returned to VSS
Vline    LINE 0   pwl(0 0 10n 0 12n {vline} 110n {vline} 112n 0)
Rline    LINE TLP 50
Vmeter   TLP  PAD0 0

* macro with its loads
Xfix     PAD0 PAD1 VDD VSS nicrail_fixture cdecap={cdecap}
Rground  VSS  0  1m
Rfloat   VDD  0  1g
Rfloat1  PAD1 0  1g

.control
set num_threads=1
tran 0.5n 150n 0 0.5n uic

let pad = v(pad0) - v(vss)
* Measures take other names than the figures, because meas prints its own
* line.
meas tran window_v avg pad       from=81n to=101n
meas tran window_a avg i(vmeter) from=81n to=101n
echo "tlp_v = $&window_v"
echo "tlp_a = $&window_a"
.endc
.end
