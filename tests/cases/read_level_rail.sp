synthetic rail for the figures of the read-level bench
* ============================================================================
* read_level_rail.sp    a drawn rail waveform for the read-level figures
* ============================================================================
* The test puts the rail's PWL points in place of RAIL_POINTS and the
* bench's control block before .end.

Vgenerator supply   0        1.2
Rstatic    supply   0        60k
Vrl        rl       0        pwl(RAIL_POINTS)
Vcharge    rl       rail     0
Rrail      rail     0        10meg
Vwl        wl       0        0.55
.end
