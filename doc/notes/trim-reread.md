# Trim bench first-point check

The trim bench reads the first point (CTRL 0, SEL 32, 25 C) again at the end of each part and fails when it moved by more than 1 uV. The first tt run with 40 samples failed 5 parts by about 1.1 uV, with no mismatch redrawn.

Two causes were found:
- The reads came through `echo`, which prints six significant digits, so 1 uV was the last digit. Reads now use `print` with `numdgt` at 12.
- At reltol = 1e-4 an operating point is only good to about 20 uV on these nodes, and a point reached by another path need not land on the same solution. The first point and its re-read are now both the first point of a DC sweep of the CTRL source from code 0, started the same way, so they follow the same solution path. (A tighter reltol was tried and dropped, because the whole macro then failed to converge at ss, 0 C; note tap_mux-first-cut.)

With the bisected TC step the first reading is the first code that the search visits (CTRL 16 at
25 C, SEL 32). The search reads each code through one temperature sweep from 25 to 65 C, and the
reread at the end repeats that sweep at the same codes, so the 25 C value is again the first,
cold, point of a sweep started the same way. It passed on the nominal parts at tt, ss_cold and
ff_hot and on the 40-part draws at ss_cold and ff_hot (doc/notes/tc-bisection.md).
