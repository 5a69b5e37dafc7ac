* preamplifier release from reset after power-up, on the three cells joined

* CELLS, JOINED AS IN THE TOP CELL
* signoff takes each cell that has a layout from its extraction, which it cannot do for the
* top cell until the top cell is drawn.
XOPAMP vdd vss vref inm out ibias preamp_opamp
XCAPS inm in out vss preamp_caps
XPSEUDO inm out rst vdd vss preamp_pseudo

* SUPPLIES, RESET PULSE AND FIGURES
.include $ROOT/benches/release_from_reset.inc
.end
