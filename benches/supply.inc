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

* regulator that sources up to ilimit and never sinks
* It holds INNER at SET while the load draws current, and lets go once OUT
* is driven above SET, as a pass device with no pull-down would. The
* source resistance and inductance are those of bench_supply. Cpass stands
* for the pass device's drain, and is needed because a current source alone
* in series with the inductor stalled the time step at a rail with no
* core decoupling.
.subckt source_only_supply SET OUT ilimit=100m
Bregulator 0 INNER i = {ilimit} * (1 + tanh((v(SET) - v(INNER)) / 0.005)) / 2
Cpass    INNER  0     1p
Rsource  INNER  LINE  1
Lsource  LINE   OUT   5n
.ends source_only_supply

* quiet pads, 1.5 V from 1 kohm
.subckt quiet_pads PAD0 PAD1 REF
Vquiet   QUIET REF 1.5
Rquiet0  QUIET PAD0 1k
Rquiet1  QUIET PAD1 1k
.ends quiet_pads
