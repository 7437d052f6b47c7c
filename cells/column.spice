*------------------------------------------------------------------------------
* column.spice  Column: replica bias for VG and VC, 10 uA load
*------------------------------------------------------------------------------

.subckt column IREP IBN VG VC COL VDD VSS
Xreplica   IREP VG VC VDD VSS VG VC    replica
Xcolload   COL IBN VSS           colload
.ends column
