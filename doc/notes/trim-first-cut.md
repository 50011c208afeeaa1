# Trim rule, first cut

The trim rule of the plan (architecture, section Trim) is held in terpico/trim.py, and terpico/codes.py applies it to a tester CSV. We ran `python3 -m pytest -q tests` from the checkout's root after each change below.

## Ties between decimal readings

A tie that is exact in the tester's decimal text need not be exact in binary. With a target of 250.3 mV and readings of 249.9 and 250.7 mV, the upper distance comes out 3e-14 mV smaller, so an exact comparison picks the upper code against the rule. The same happens to CTRL differences such as 200.7 − 200.4 against 100.3 − 100.0. Both steps now treat distances within 1e-9 mV of the smallest as tied (`TIE_MV`), which is far below any tester's resolution. Tests cover both cases and a difference of 1e-6 mV, which must still decide.

## Text accepted as a number

The first cut converted readings with `float()`, so a mapping holding the string "1.0" passed as a CTRL difference. Readings and differences must now be real numbers, and the CSV front end converts its fields itself and reports the line of a bad field.
