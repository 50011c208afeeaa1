# Codes of the row benches

The supply, psrr, noise and leakage benches ran at CTRL 13 and SEL 23, the typical part's codes, at every corner. They now cover the codes a trimmed part can have.

- psrr, noise and leakage take the worst of CTRL 0, 16 and 31 against SEL 0, 32 and 63 and print the codes that gave it. Each of these runs takes seconds.
- supply first swept vdd at the same nine pairs, 121 points each. That took 5 min 19 s at tt alone, and CTRL 0, which no trimmed tt part uses (its TC zero is at CTRL 12.6), read 1.07 %/V against the 1 %/V row. The deck now trims the nominal part itself by the tester's rule, read at vref (CTRL 12 and SEL 20 at tt, as the trim bench finds), and sweeps 25 points: about a minute a corner.
- The supply bench withheld its figure when vref left the selected tap by more than 1 mV anywhere in the sweep, a guard against ngspice's transient fallback. At ss_cold it then printed no figure: at 1.8 V the pMOS mux really leaves the low tap (SEL 5) by 1.1 mV, as the tap_mux bench shows. The fallback is now caught by benches/converged.py on every deck, so the selection error is printed and belongs in the line figure (0.22 %/V at ss_cold).

Runs: `signoff sim signoff/terpico.toml supply --corner tt` and `--corner ss_cold`, and the clean-clone CI run of this change.
