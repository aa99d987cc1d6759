Source noise row, attempt 3
===========================

Row source_noise_total: noise of source 1's current from 1 kHz to 1 GHz, at most 0.3 % of its current.

MCP w=16u l=2u, with MPM2 a quarter of it, in a scratch copy of the project. ``signoff sim signoff/jolmir.toml noise source --corner slow_cold`` on 2026-12-25 between 22:07 and 22:14 UTC gave 0.297 %, which meets the row, with GP at 116 mV and the flatness at 0.25 %.

``signoff sim`` of the source bench with the crossings configuration at ff_hot_low (ff, 1.08 V, 105 C, 76 uA) then gave an output resistance of 0.36 MOhm, a flatness of 7.66 % and an XP margin of 23 mV, against 5 MOhm, 2 % and 50 mV, because the cascode in stronger inversion leaves GP no headroom there. The attempt fails three binding rows of the sources at that crossing and was not kept.
