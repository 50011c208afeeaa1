# Skewed process corners

The kit's sf and fs corners move the native nMOS and the pfet_01v8_lvt thresholds in opposite directions. In this kit sf makes the native fast (delvto -0.043 V) and the lvt pMOS slow (-0.149 V, about 0.2 V on the small string and mux devices), and fs does the reverse. The core node follows about twice the pMOS threshold less the native's, so Vcore leaves the window that SEL can map to 250 mV.

Runs with sf and fs corners (0.6 V, 25 C, vtrim 1.8 V) added to a copy of the configuration, schematic:

| corner | core bench | trim bench |
|---|---|---|
| sf | no TC zero over CTRL 0 to 31 (slope -238 to -37 uV/K), Vcore near the supply | CTRL 31, tc_mv 28.5 mV, error_mv 99.9 mV |
| fs | TC zero at CTRL 2.1 with Vcore 67 mV | CTRL 1, SEL 63, error_mv 190 mV |

Commands: `signoff sim signoff/terpico.toml core --corner sf,fs --samples 0` and `signoff sim signoff/terpico.toml trim --corner sf,fs --samples 0`, with the two corners present in the configuration at the time.

The corners are not kept in signoff/terpico.toml, because a corner there applies to every locked row, and a row that fails at sf would have to be listed as a whole, hiding it at tt, ss and ff. The case stays in signoff/pending.

No choice of core devices was found in this session that holds Vcore inside 0.26 to 0.48 V at sf and fs. A native current source cannot follow a 0.15 V pMOS shift, so the next attempt needs a pMOS term in the source, or a level trim with a wider range than 65/128 to 1.
