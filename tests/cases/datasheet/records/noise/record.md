make noise, commit 8c7c05a, schematic and model
Random-jitter estimate by source, in ps rms.

| corner | total | oscillator |
|---|---|---|
| tt | 2.80 | 2.65 |
| ss | 2.31 | 2.24 |
