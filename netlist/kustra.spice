* KUSTRA top cell

.subckt kustra INP INN VREC VDDC VSS TRIM0 TRIM1 TRIM2 TRIM3 AUTO

* Power path
xnvc INP INN VNVC VSS kustra_nvc
xdiode VNVC VREC PG VMAX kustra_active_diode
xsub_bias VNVC VREC VMAX kustra_sub_bias

* Control
* No search logic in this cell, so calibration stays off and CODE holds the nominal code 7.
* VCAL sits on the rail, where the search will tie it.
xcomparator VNVC VREC VDDC NBIAS READY ITA ITB PG VSS VSS VREC DEC kustra_comparator
xbias VDDC NBIAS READY VSS kustra_bias
xtrim VDDC NBIAS TRIM0 TRIM1 TRIM2 TRIM3 ITA ITB VSS AUTO VSS VDDC VDDC VDDC VSS kustra_trim

* Estimated wire loads between blocks
* Wiring inside a drawn cell comes from its extracted netlist, so only the straps between cells are here.
* Input pads to the NVC, two straps of about 150 um
CINP INP VSS 150f
CINN INN VSS 150f
* NVC to pass device and comparator source, wide strap of about 200 um
CVNVC VNVC VSS 200f
* Pass device to the rail pin and the comparator, about 200 um
CVREC VREC VSS 200f
* Driver to the pass gate, about 100 um
CPG PG VSS 30f
* Well tie of the pass device
CVMAX VMAX VSS 20f
* Bias, trim and READY routing inside the control block
CNBIAS NBIAS VSS 15f
CREADY READY VSS 10f
CITA ITA VSS 5f
CITB ITB VSS 5f
CVDDC VDDC VSS 20f

.ends kustra
