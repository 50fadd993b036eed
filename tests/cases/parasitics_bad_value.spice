* A block whose capacitor value is a word instead of a number
.subckt dacea_ref VSS VA VB
C1 VB VSS fifty
C2 VB VA 50f
.ends dacea_ref
