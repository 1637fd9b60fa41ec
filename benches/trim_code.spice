* Nominal trim code
* Code 7 puts the mismatch-free comparator nearest its target at tt.
.param code=7

* Trim pins follow VDDC (node RAIL)
ETRIM0 TRIM0 0 RAIL 0 {code-2*floor(code/2)}
ETRIM1 TRIM1 0 RAIL 0 {floor(code/2)-2*floor(code/4)}
ETRIM2 TRIM2 0 RAIL 0 {floor(code/4)-2*floor(code/8)}
ETRIM3 TRIM3 0 RAIL 0 {floor(code/8)}
