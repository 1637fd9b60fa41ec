* Nominal trim code
* Code 6, the code that puts the mismatch-free comparator nearest its target at tt.
VTRIM0 TRIM0 0 0
VTRIM1 TRIM1 RAIL 0
VTRIM2 TRIM2 RAIL 0
VTRIM3 TRIM3 0 0
