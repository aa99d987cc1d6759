Source noise row, attempts 4 and 5
==================================

Row source_noise_total: noise of source 1's current from 1 kHz to 1 GHz, at most 0.3 % of its current.

Each attempt changed MCP, and MPM2 with it as a quarter of MCP, in a scratch copy of the project, and ran ``signoff sim signoff/jolmir.toml noise source --corner slow_cold`` on 2026-12-25 between 22:07 and 22:14 UTC.

4. MCP w=12u and w=10u at l=2u: 0.279 % and 0.263 %. GP already falls to 77 mV and 44 mV at slow_cold, and with w=10u the output resistance falls to 12.9 MOhm, under the 20 MOhm stretch row. Both leave GP less room than attempt 3 at ff_hot_low, where they were not run.
5. Shorter channels that keep MCP's gate capacitance off XP (w=40u l=0.5u, w=20u l=0.5u, w=40u l=0.3u): 0.402 %, 0.378 % and 0.440 %. The short channels add more noise of their own than the smaller capacitance takes away.

The row's noise scales with the cascode's transconductance over its current. The lowest current (slow_cold) and the least headroom for GP (hot, at the highest current) fall at opposite corners, so a cascode that meets the row at one corner fails the source rows at the other.
