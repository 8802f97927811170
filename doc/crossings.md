# Corner crossings of the primitives

The locked corners pair slow transistors with a hot, low supply and fast transistors with a cold, high one. This page gives you the runs outside CI at the crossings that those corners leave out, ss at -40 C and 1.62 V and ff at 85 C and 1.62 V, where a mirror's input diode sits furthest from its output voltage. Each figure names the command that made it, on the extracted netlists. A crossing that misses becomes a row or stands in signoff/pending.

## Bias mirrors

The mirror benches sweep the input from 1 uA to 15 uA with the output held at vdd/2 and print the worst ratio error. The limit is 1 %, from row mirror_ratio (the project's row mirror_p_ratio for the pfet mirror).

| cell | ss, -40 C, 1.62 V | ff, 85 C, 1.62 V | worst of the locked corners |
|---|---|---|---|
| mirror_simple | 0.386 % | 0.585 % | 0.879 % at ff_cold |
| mirror_simple_p | 0.894 % | 0.887 % | 0.914 % at ss_hot |

Commands:

```
signoff sim signoff/primitives.toml mirror --corner ss_hot --at temp=-40
signoff sim signoff/primitives.toml mirror --corner ff_cold --at temp=85 --at vdd=1.62
signoff sim signoff/primitives.toml mirror_p --corner ss_hot --at temp=-40
signoff sim signoff/primitives.toml mirror_p --corner ff_cold --at temp=85 --at vdd=1.62
```

The ss crossing is the ss_hot corner with its temperature moved, so it keeps high resistors, which no mirror holds. mirror_simple meets the limit at both crossings. mirror_simple_p's figure at both crossings needs its input below vss at 15 uA, which only the bench's ideal source can hold. No row was added. The pfet mirror has little margin at ss_hot and at both crossings (0.89 % to 0.91 %). A narrower unit than 6 um leaves the copy in triode at 15 uA at ss_hot, and a wider one sits deeper in weak inversion at 1 uA, where the difference between the diode's and the copy's drain voltages costs more current (schematic runs of w = 3 to 8 um at l = 16 um, with `signoff sim ... --schematic`).
