Source noise row, attempts 1 and 2
==================================

Row source_noise_total: noise of source 1's current from 1 kHz to 1 GHz, at most 0.3 % of its current. The built MCP (w=80u l=1u) gives 0.386 % at slow_cold, 0.310 % at tt and 0.244 % at fast_hot.

Each attempt changed MCP, and the PMOS master's MPM2 with it as a quarter of MCP, in a scratch copy of the project, and ran ``signoff sim signoff/jolmir.toml noise source --corner slow_cold`` on 2026-12-25 between 22:07 and 22:14 UTC.

1. MCP w=20u l=1u: 0.330 %, with GP at 207 mV and the source's output resistance at 158 MOhm.
2. MCP w=20u l=2u, in 10 um and in 5 um fingers: 0.310 % and 0.311 %, with GP at 144 mV.

Neither meets the row. The design notes (Noise of the sources) give the cause.
