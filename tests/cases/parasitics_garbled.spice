* A block whose device lines are cut short and whose end is missing
.subckt dacea_ref VBUF VIN VSS R D H VA VB VOUTP VOUTN
X4 VB R VSS VSS sky130_fd_pr__nfet_g5v0d10v5 ad=1.16725 pd=
X13 VB H gb
C1 VB VSS fifty
