* fixture netlist of dacea_ref
.subckt dacea_ref VBUF VIN VSS R D H VA VB VOUTP VOUTN
.ends dacea_ref
