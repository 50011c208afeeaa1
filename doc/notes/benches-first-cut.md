# Supply, PSRR, noise and leakage benches, first cut

The four benches (benches/supply.sp, psrr.sp, noise.sp and leakage.sp) include benches/fixture.spice with CTRL = 13, SEL = 23 and the tester off. Each was run with `signoff sim signoff/terpico.toml BENCH --corner C --samples 0`, the leakage bench at tt and ss_cold with `--at temp=70` as well. Three failures were met while writing them.

## False operating point at ss

The first supply run at ss_cold (25 C) printed 4836 %/V. Its log showed gmin and source stepping failing and then "Transient op finished successfully". vref sat at 2.8 mV against 166 mV on the selected tap, two select inverters and two CTRL inverters stood near 0.4 V, and vdd drew about 0.9 uA. A plain op at ss failed the same way at 0 C, 10 C and 25 C and converged at 40 C and 70 C.

Cause: ngspice's transient fallback runs for only 10 us from zero, so the gigaohm and teraohm nodes and the select logic are left unsettled, and nothing in the deck can read that the fallback ran. The failure was seen with the tap_mux netlist that preceded its rework. After the rework no run needed more than dynamic gmin stepping.

Fix: every bench checks that vref sits within 1 mV of the selected tap (n40 for SEL = 23) and withholds its figures otherwise. The supply bench checks every point of the sweep. This catches the fallback state seen here, but only reading the log proves that no fallback ran.

## Temperature in the leakage deck

A deck that set `option temp=70` in its control block was refused at tt and ss_cold, because the tool wants the row to set the temperature. The leakage deck now runs at the temperature the tool gives it, reads that temperature back through a B-source on `temper`, and prints its figures only at 70 C. Its rows need `at = {temp = 70}`, and until then the tt and ss_cold figures come from `--at temp=70`.

## Sign of the string current

ngspice reports id of a pMOS as positive from source to drain. The first leakage run assumed the opposite and showed a Kirchhoff residual of 30 fA below n63, twice the n-well current. With the sign corrected the residual is under 0.01 fA at every corner, so the per-tap sums can be trusted.
