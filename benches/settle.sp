* preamplifier release from reset after power-up

XDUT vdd vss in out vref ibias rst preamp

* SUPPLIES, RESET PULSE AND FIGURES
* settle_cells.sp shares them.
.include $ROOT/benches/release_from_reset.inc

* TOLERANCE
* signoff runs this deck on the extracted block, where reltol 1e-4 stopped on a
* timestep too small at tt and fast. Where OUT leaves the rail during the
* power-up the reset chain turns on within microseconds, and the quasi-static
* model takes part of each 50 um gate's channel charge from the floating node
* between two gates, which swung to -4.2 V on the schematic at slow. At reltol
* 1e-5 the run goes through at every corner on the extracted block, in about
* 4.5 minutes, but stops at slow and fast on the schematic, which settle_cells.sp
* covers at 1e-4.
.options reltol=1e-5
.end
