* preamplifier release from reset after power-up

XDUT vdd vss in out vref ibias rst preamp

* SUPPLIES, RESET PULSE AND FIGURES
* settle_cells.sp shares them.
.include $ROOT/benches/release_from_reset.inc
.end
