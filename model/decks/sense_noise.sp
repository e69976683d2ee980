* weyrbl model, sense amplifier input noise
.include header.spice
.include cells.spice

* sense phase on, both inputs at the reference level
vdd vdd 0 {vdd}
vsaeg saeg 0 {vdd}
vpositive inp 0 dc {vdd-0.25} ac 1
vnegative inn 0 {vdd-0.25}
xdut inp inn saeg qb vdd 0 weyrbl_sense

* hold the latch outputs at their precharge level, which freezes the integration phase
* A clocked latch has no DC point of its own to run .noise at, so the figure is an estimate.
vhold_set xdut.setb 0 {vdd}
vhold_reset xdut.resetb 0 {vdd}

.control
set num_threads=1

* KLU breaks .noise, so this deck alone goes back to the sparse solver
option sparse

* input-referred density of the integrating pair
noise v(xdut.midp, xdut.midn) vpositive dec 20 1e6 1e11
setplot noise1
wrdata noise_density.txt inoise_spectrum
quit 0
.endc
.end
