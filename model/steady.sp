alt3lvl steady state at 1 mA for the model comparison
* ----------------------------------------------------------------------------
* steady.sp  whole converter at 1 mA, corner battery voltage
* ----------------------------------------------------------------------------
* The same circuit, start and window as benches/steady.sp. The script puts the
* corner's header and the cell netlist in front of this text and links the
* settled-start sequencer build into the run folder.

.include ../benches/board.inc
.include ../spice/alt3lvl.spice
.model alt3lvl_seq d_cosim simulation="ivlng" sim_args=["./alt3lvl_seq_settled.vvp"]

Vbat  bat     0 {vbat}
Vrst  rst_src 0 pwl(0 0 50n 0 52n {vdd})
Iload load    0 1m

* settled start: output at the reference, flying capacitor at VBAT/2
.ic v(vout)=0.995 v(top)={vbat/2} v(bot)=0 v(vbat)={vbat} v(vbat_in)={vbat} v(xdut.xpwr.vbm)={vbat/2}

* The 10 ns step cap stays, because d_cosim cannot take back an event.
.save v(xdut.snsen) v(xdut.regstrobe) v(xdut.fcstrobe)

.option klu
.tran 10n 150u 0 10n

.control
run
write steady.raw
rusage time
.endc

.end
