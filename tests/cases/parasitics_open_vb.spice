* A block whose VB port reaches nothing, so that C_P would read zero
.subckt dacea_ref VSS VA VB
C2 VA VSS 50f
.ends dacea_ref
