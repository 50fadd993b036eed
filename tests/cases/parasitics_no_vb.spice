* The divider case with its VB port renamed, so that the block has no VB
.subckt dacea_ref VSS VA VX
C1 VX VSS 100f
C2 VX VA 50f
.ends dacea_ref
