* Known capacitors at VB, standing in for the extracted block: 100 fF to VSS and 50 fF to VA
.subckt dacea_ref VSS VA VB
C1 VB VSS 100f
C2 VB VA 50f
.ends dacea_ref
