*------------------------------------------------------------------------------
* column.spice  Column: replica bias for VG, VC and VBN, 10 uA load
*------------------------------------------------------------------------------

.subckt column IREP IBN VG VC VBN COL VDD VSS
Xreplica   IREP VG VC VBN VDD VSS VG VC   replica
Xcolload   COL IBN VSS                    colload
.ends column
