* The cells of bench model
* nvc, extracted by Magic
.subckt nvc INP INN VNVC VSS
.ends
* comparator, extracted by Magic
.subckt comparator VNVC VREC VDDC NBIAS READY ITA ITB PG VSS
.ends
* bias
.subckt bias VDDC NBIAS READY VSS
.ends
