* ============================================================================
* tmc_stand_in.sp    ideal TMC and unit for the bench's figure code
* ============================================================================

* ============================================================================
* Unit
* ============================================================================

* A line matched at both ends delays IN by chain_unit with SENSE low and by
* back_unit with SENSE high, as the bench's forward and backward chains set.
.subckt tmc_unit IN HOLD SENSE MID GATED OUT VDD VSS
Edrive    drive     VSS   IN        VSS   2
Rforward  drive     fin   50
Tforward  fin       VSS   fout      VSS   z0=50 td={chain_unit}
Rfend     fout      VSS   50
Rback     drive     bin   50
Tback     bin       VSS   bout      VSS   z0=50 td={back_unit}
Rbend     bout      VSS   50

Bmid      MID       VSS   V = v(VDD) - (v(SENSE) > v(VDD) / 2 ? v(bout) : v(fout))
Bgated    GATED     VSS   V = v(VDD) - v(MID) * v(SENSE) / v(VDD)
Bout      OUT       VSS   V = v(VDD) - v(MID)
.ends

* ============================================================================
* Multiplier
* ============================================================================

* Node Ak falls k place_unit after START while SAE_I is low, then moves to its
* planted level as SAE_I rises: low for k up to captured, half VDD for k equal
* to undecided, high otherwise. SAE rises sae_after after START.
.subckt tmc START SAE_I SAE A1 A2 A3 A4 A5 A6 A7 A8 A9 A10 A11 A12 VDD VSS
Vfront1   front1    VSS   pwl(0 {vdd} {start + 1 * place_unit - edge / 2} {vdd} {start + 1 * place_unit + edge / 2} 0)
Vfront2   front2    VSS   pwl(0 {vdd} {start + 2 * place_unit - edge / 2} {vdd} {start + 2 * place_unit + edge / 2} 0)
Vfront3   front3    VSS   pwl(0 {vdd} {start + 3 * place_unit - edge / 2} {vdd} {start + 3 * place_unit + edge / 2} 0)
Vfront4   front4    VSS   pwl(0 {vdd} {start + 4 * place_unit - edge / 2} {vdd} {start + 4 * place_unit + edge / 2} 0)
Vfront5   front5    VSS   pwl(0 {vdd} {start + 5 * place_unit - edge / 2} {vdd} {start + 5 * place_unit + edge / 2} 0)
Vfront6   front6    VSS   pwl(0 {vdd} {start + 6 * place_unit - edge / 2} {vdd} {start + 6 * place_unit + edge / 2} 0)
Vfront7   front7    VSS   pwl(0 {vdd} {start + 7 * place_unit - edge / 2} {vdd} {start + 7 * place_unit + edge / 2} 0)
Vfront8   front8    VSS   pwl(0 {vdd} {start + 8 * place_unit - edge / 2} {vdd} {start + 8 * place_unit + edge / 2} 0)
Vfront9   front9    VSS   pwl(0 {vdd} {start + 9 * place_unit - edge / 2} {vdd} {start + 9 * place_unit + edge / 2} 0)
Vfront10  front10   VSS   pwl(0 {vdd} {start + 10 * place_unit - edge / 2} {vdd} {start + 10 * place_unit + edge / 2} 0)
Vfront11  front11   VSS   pwl(0 {vdd} {start + 11 * place_unit - edge / 2} {vdd} {start + 11 * place_unit + edge / 2} 0)
Vfront12  front12   VSS   pwl(0 {vdd} {start + 12 * place_unit - edge / 2} {vdd} {start + 12 * place_unit + edge / 2} 0)

Bcapture1   A1   VSS  V = v(front1)  * (1 - v(SAE_I) / v(VDD)) + (undecided == 1  ? 0.5 : (captured >= 1  ? 0 : 1)) * v(SAE_I)
Bcapture2   A2   VSS  V = v(front2)  * (1 - v(SAE_I) / v(VDD)) + (undecided == 2  ? 0.5 : (captured >= 2  ? 0 : 1)) * v(SAE_I)
Bcapture3   A3   VSS  V = v(front3)  * (1 - v(SAE_I) / v(VDD)) + (undecided == 3  ? 0.5 : (captured >= 3  ? 0 : 1)) * v(SAE_I)
Bcapture4   A4   VSS  V = v(front4)  * (1 - v(SAE_I) / v(VDD)) + (undecided == 4  ? 0.5 : (captured >= 4  ? 0 : 1)) * v(SAE_I)
Bcapture5   A5   VSS  V = v(front5)  * (1 - v(SAE_I) / v(VDD)) + (undecided == 5  ? 0.5 : (captured >= 5  ? 0 : 1)) * v(SAE_I)
Bcapture6   A6   VSS  V = v(front6)  * (1 - v(SAE_I) / v(VDD)) + (undecided == 6  ? 0.5 : (captured >= 6  ? 0 : 1)) * v(SAE_I)
Bcapture7   A7   VSS  V = v(front7)  * (1 - v(SAE_I) / v(VDD)) + (undecided == 7  ? 0.5 : (captured >= 7  ? 0 : 1)) * v(SAE_I)
Bcapture8   A8   VSS  V = v(front8)  * (1 - v(SAE_I) / v(VDD)) + (undecided == 8  ? 0.5 : (captured >= 8  ? 0 : 1)) * v(SAE_I)
Bcapture9   A9   VSS  V = v(front9)  * (1 - v(SAE_I) / v(VDD)) + (undecided == 9  ? 0.5 : (captured >= 9  ? 0 : 1)) * v(SAE_I)
Bcapture10  A10  VSS  V = v(front10) * (1 - v(SAE_I) / v(VDD)) + (undecided == 10 ? 0.5 : (captured >= 10 ? 0 : 1)) * v(SAE_I)
Bcapture11  A11  VSS  V = v(front11) * (1 - v(SAE_I) / v(VDD)) + (undecided == 11 ? 0.5 : (captured >= 11 ? 0 : 1)) * v(SAE_I)
Bcapture12  A12  VSS  V = v(front12) * (1 - v(SAE_I) / v(VDD)) + (undecided == 12 ? 0.5 : (captured >= 12 ? 0 : 1)) * v(SAE_I)

Vsae      SAE       VSS   pwl(0 0 {start + sae_after - edge / 2} 0 {start + sae_after + edge / 2} {vdd})
.ends
