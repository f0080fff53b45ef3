* ---------------------------------------------------------------------------
* supply.inc    bench supplies and quiet pads
* ---------------------------------------------------------------------------

* supply with 1 ohm and 5 nH
.subckt bench_supply SOURCE OUT
Rsource  SOURCE INNER 1
Lsource  INNER  OUT   5n
.ends bench_supply

* regulator that folds back at a current limit
* It sources up to ilimit while OUT is under SET, and holds OUT at SET
* within about 10 mV otherwise. The tanh law has no temperature
* dependence, so the limited rail settles at SET at every corner.
.subckt limited_supply SET OUT ilimit=100m
Bregulator 0 OUT i = {ilimit} * tanh((v(SET) - v(OUT)) / 0.01)
.ends limited_supply

* quiet pads, 1.5 V from 1 kohm
.subckt quiet_pads PAD0 PAD1 REF
Vquiet   QUIET REF 1.5
Rquiet0  QUIET PAD0 1k
Rquiet1  QUIET PAD1 1k
.ends quiet_pads
