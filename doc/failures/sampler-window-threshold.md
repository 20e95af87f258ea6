# sampler: window threshold fixed while the held sample moves with the corner

## What failed

At slow, ssok never fell within 80 degrees of lag or lead (ssok_thr_lag_deg and ssok_thr_lead_deg at 90), while tt read 57.5 on both sides and fast read 45 and 30 (sampler bench before the fix). The settled held sample 60 degrees behind the edge is 0.250 V at slow against 0.271 V at tt, and the null of the held sample moves to about -10 degrees at slow and +6 degrees at fast (offset_deg).

## Cause

Is came from ib through an nmos mirror, so the threshold Is x Rs followed rppd. The operating point gives 0.230, 0.256 and 0.208 V at tt, slow and fast (probe runs before the fix). The threshold was therefore highest exactly where the held sample is smallest.

The comparator also needs some overdrive to decide by the end of the hold. In the bench, ssok falls about 40 mV beyond the operating-point threshold at slow, 26 to 32 mV at tt and 19 to 28 mV at fast.

## Fix

Is is now a Vbe over Rv (52.8 k) less about 1 uA mirrored from ib, and Rs is 16.0 k. The threshold then falls at slow and rises at fast, as the held sample does. A Vbe alone (the first version, with Rs 11.6 k and Rv 60 k) met the rows but put ssok_thr_lag_deg at 30 at every corner and ssok_thr_lead_deg at 30 at tt and fast (sampler bench with that version). Its slope over the corners was too flat once the comparator's overdrive is added. Taking the small ib part away steepens it, because Rs x Iib is largest at slow.

The slow corner leaves little room. With the null at -10 degrees, the settled sample at 40 degrees of lag (0.201 V) is close to the one at 60 degrees of lead (0.208 V), and ssok must fall between the two for slow to read neither 30 nor 62.5. It now falls at about 0.204 V, 3 mV above the first and 4 mV below the second, so any change that moves the held sample at slow needs the window rows run again.

| Corner | Threshold (operating point) | Lag where ssok falls | Lead where ssok falls | ssok_thr_lag_deg | ssok_thr_lead_deg | ssok_inner_count |
|---|---|---|---|---|---|---|
| tt | 0.205 V | 48 to 50 degrees | 44 to 48 degrees | 45 | 45 | 5 |
| slow | 0.165 V | 40.5 to 41 degrees | 58.5 to 59 degrees | 45 | 57.5 | 5 |
| fast | 0.234 V | 55 to 58 degrees | 40 to 44 degrees | 57.5 | 45 | 5 |

The rows come from the sampler bench at tt, slow and fast. The angles where ssok falls come from a short copy of the bench with finer steps, and the thresholds from operating points of the final circuit.

## Side effects

The new bias takes about 41 uA from vcc, and the sampler takes 0.953 mW at tt against 0.849 mW before (sampler bench at tt, before and after the fix).

The gain read 1.3 ns after the edge moved from 0.252, 0.195 and 0.324 V/rad to 0.261, 0.201 and 0.319 V/rad at tt, slow and fast. The gain read 4.5 ns after the edge stays at 0.301 V/rad at tt (quick runs on the old and the final circuit), so the outputs now settle faster rather than hold more. The cause is the move of the Is sinks off ib. In the bench ib swings by 0.26 V over a clock period (a probe run at tt). Sinks on ib probably carried that swing into the follower outputs, whose own current is only about 12 uA, and slowed their settling. The quick runs at tt show this:

| Quick run | Change | Gain at 1.3 ns |
|---|---|---|
| r_base_tt | None | 0.252 |
| r_R_tt | Rs 11.6 k, Is still from ib | 0.249 |
| r_W_tt | Vbe-referenced Is, Rs 11.6 k | 0.263 |
| r_G3_tt | As r_W_tt, with the Is sinks back on ib | 0.248 |
| r_G4_tt | As r_W_tt, with two dummy gates on ib | 0.263 |
| r_Wa_tt | As r_W_tt, with Rs 16.8 k | 0.264 |
| r_Wb_tt | As r_Wa_tt, with 37 fF on vs | 0.263 |
| r_G1_tt | As r_W_tt, with the Vbe loop fed from its own bias instead of pb | 0.264 |
| r_X3_tt | Final circuit | 0.261 |

We did not slow the followers to bring the reading back to 0.252, because that would also slow the pulse that follows.
