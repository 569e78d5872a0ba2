Wide-swing bias of the range mirror
===================================

The reference cascode of copsteer_bias is diode-connected through Rx, so IREF
charges VBC and VBC is the loop's integrating node. A PMOS pair compares the
reference's MID (MIDA) with a target MIDT and drives VBN through the diode
load Md. MIDT is the drain of Mt, a source finger at VBN in triode at about
half the sources' VDSsat, plus a margin across Rm1 and Mm1. Every unit's
cascode has the reference's gate voltage and density, so the units' MID
equals MIDA. The design failures met on the way are listed below, each with
its cause and fix. Figures are from the fullscale, loop and startup benches
at the corners named, run with `signoff sim` on prototype netlists that are
not kept.

Amplifier offset moved MID with the corner
------------------------------------------

With the tail taken from Mb and an rppd degeneration, the tail fell by 20% at
slow and its PMOS left saturation, so Mp1 carried 5 uA at slow and 25 uA at
fast against Mp2's 62 uA. MIDA then sat 42 mV above MIDT at slow and 41 mV
below it at fast, and the source margin at fast hi was 51 mV. The cause was
the rppd's rise at the cold, high-resistance corner together with a tail at
L = 1u. The fix is a triode MOS degeneration (Mrb), whose resistance falls at
the cold corner, and a tail at L = 0.5u, which hold the tail within 10% and
the offset between -5 mV and -36 mV.

Gate leakage of the VBC decoupling
-----------------------------------------

Mcbc, a thin-oxide NMOS capacitor of 4800 um2 on VBC, leaks about 0.3 uA at
fast, 85 C. VBC is fed by IREF, so that current is lost from the reference,
and full scale is 0.75% low at fast, 4 mA, against the design's aim of 0.7%
(the row's limit is 3%). Attempts, each with `signoff sim
signoff/copsteer.toml fullscale --corner fast --at hi=1`:

1. MIM squares (10 of 50 um, 37.5 pF) in place of Mcbc: 0.25%, but 25,000
   um2, far over the 8,000 um2 aimed at.
2. sg13_hv_pmos in accumulation, 6000 um2: 0.25%, but the settle bench's
   kick rose to 203 uV on VBN at slow and 224 uV at fast against 90 uV, so
   that capacitor does not decouple at the kick's speed. Reverted.
3. Mcbc as drawn (lv NMOS, 4800 um2): 0.75%, kick 38 uV and 0.24 mV (slow),
   41 uV and 0.25 mV (fast).

4. Mcbc halved to 2400 um2 (about 20 pF), so that it leaks half as much:
   0.51% at fast, 4 mA, and 0.12% to 0.49% elsewhere. The loop keeps
   69.2 deg (fast, 2 mA) and crosses at 6.4 to 11.1 MHz, and the range change
   settles in 421 ns at fast where it took 857 ns. With the new drivers the
   settle bench reads kick_vbn 43.6 uV (typ) and 77.0 uV (slow) and kick_vbc
   0.37 and 0.68 mV. Kept, so the budget of 0.7% is met.

The remaining leakage could be removed with a VBC capacitor that IREF does not
feed, for example behind a follower, which has not been tried.

Start-up overshoot
------------------

On the first start-up run the full scale peaked at 5.54 mA (typ, 48%) at
300 ns. While VBN was low, Mt was off and MIDT floated to 0.9 V, so the
amplifier held VBN down while IREF charged VBC to 1.03 V. VBN then had to
overshoot to pull VBC back. A larger start-up device from VBC to VBN
(Mst) lowered the peak only to 5.49 mA. The fix is a start-up pull-down: Msa
senses VBN, Msl pulls SU high while VBN carries no current, and Mpu holds MIDT
low, so the amplifier drives VBN from the start of the ramp. With the final
decoupling the current no longer overshoots at typ, slow or fast (doc/stability.rst).

Operating point at the fast corner
----------------------------------

The full-scale bench's operating point at fast, 4 mA failed in gmin and source
stepping (on the drivers' latches) and the transient fallback did not end in
12 minutes. The bench now gives .nodeset values for VBN, VBC, IREF, MIDA and
MIDT, and every corner converges.
