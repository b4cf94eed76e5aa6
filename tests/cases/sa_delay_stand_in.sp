* ============================================================================
* sa_delay_stand_in.sp    ideal sense amplifier for the delay bench
* ============================================================================

* The output on the higher input rises win_q (Q) or win_qb (QB) after SAE
* reaches half VDD and falls reset_q or reset_qb after SAE falls through
* half VDD.  The output on the lower input bumps to glitch_q or glitch_qb of
* VDD for 100 ps, from 50 ps after SAE.  Edges are 10 ps.
.param win_q    = 100p
.param win_qb   = 100p
.param reset_q  = 200p
.param reset_qb = 200p
.param glitch_q  = 0
.param glitch_qb = 0

.subckt sense_amp BL BLB SAE Q QB VDD VSS
Bq   Q    VSS  V = v(VDD) * (v(BL) > v(BLB) ?
+                  min(max((time - (rise + edge / 2 + win_q)) / 10p, 0), 1)
+                  * (1 - min(max((time - (fall + edge / 2 + reset_q)) / 10p, 0), 1))
+                : glitch_q * min(max((time - (rise + edge / 2 + 50p)) / 10p, 0), 1)
+                  * (1 - min(max((time - (rise + edge / 2 + 150p)) / 10p, 0), 1)))
Bqb  QB   VSS  V = v(VDD) * (v(BLB) > v(BL) ?
+                  min(max((time - (rise + edge / 2 + win_qb)) / 10p, 0), 1)
+                  * (1 - min(max((time - (fall + edge / 2 + reset_qb)) / 10p, 0), 1))
+                : glitch_qb * min(max((time - (rise + edge / 2 + 50p)) / 10p, 0), 1)
+                  * (1 - min(max((time - (rise + edge / 2 + 150p)) / 10p, 0), 1)))
.ends
