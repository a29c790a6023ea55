# 062 `>` in a .control expression is a file redirection
Seen: a trial deck for tests/cosim_smoke.sp (2026-12-20): `let x = (v(b) > 0.9)*3 + 1` gave
"RHS "(v(b) + 1" invalid" and left a file named `0.9)*3` behind; the measure on x failed.
Cause: ngspice's control language treats `>` and `<` as output/input redirection before it parses the
expression.
Fix: the relational words `gt`, `lt`, `ne` in every .control line (decoding of the bridged buses, the
check loop); `<` and `>` only in comments.
