* KOBOLD-TANK VCO macro
* The core and buffer come from the xschem netlists; the inductor is the lumped model.
.include ../models/kt_ind.spice

* The buffer's own netlist, for configurations in which kt_buffer is no cell.
* Where it is one, signoff drops this copy and supplies its own.
.include ../build/netlist/subckt/kt_buffer.spice

.subckt kt_vco VDD VSS EN BAND VTUNE VREF IREF OUTP OUTN
xcore VDD VSS EN BAND VTUNE VREF IREF TP TN CT NBIAS kt_core
xind TP TN CT kt_ind
xbuf TP TN OUTP OUTN NBIAS VDD VSS kt_buffer
* estimate: route from the tank to the buffer, 100 fF each side
cwbp TP VSS 100f
cwbn TN VSS 100f
.ends kt_vco
