* ---------------------------------------------------------------------------
* hbm.inc    JS-001 human-body-model source
* ---------------------------------------------------------------------------
* Charged 100 pF, 1500 ohm and series inductance for a 5 ns 10 to 90% rise
* into a short (Electrostatic Discharge Protection, section on ESD models).
* The RC decay cuts the peak while the current still rises, so 4.0 uH gives
* the 5 ns rise where L/R alone would ask for 3.4 uH. The charge is set as
* an initial condition, so the deck runs with uic and every other node
* starts at zero.
.subckt hbm_js001 OUT RETURN vzap=2000
Chbm     CHARGED RETURN 100p ic={vzap}
Rhbm     CHARGED SERIES 1500
Lhbm     SERIES  OUT    4.0u
.ends hbm_js001
