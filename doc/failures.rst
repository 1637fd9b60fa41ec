Design failures
===============

Each entry is a failure met while the circuit was designed, with its cause and the fix.

NVC switch without a model
--------------------------

The first NVC used one PMOS of 1200 um (30 fingers) on each side, and ngspice stopped with
"could not find a valid modelname". The kit's pfet_01v8 bins end near 1000 um of total
width for one device. Each side is now two devices of 600 um (15 fingers each).
