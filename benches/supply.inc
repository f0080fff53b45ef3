* ---------------------------------------------------------------------------
* supply.inc    supply with 1 ohm and 5 nH source impedance
* ---------------------------------------------------------------------------
.subckt bench_supply SOURCE OUT
Rsource  SOURCE INNER 1
Lsource  INNER  OUT   5n
.ends bench_supply

* quiet pads, 1.5 V from 1 kohm
.subckt quiet_pads PAD0 PAD1 REF
Vquiet   QUIET REF 1.5
Rquiet0  QUIET PAD0 1k
Rquiet1  QUIET PAD1 1k
.ends quiet_pads
