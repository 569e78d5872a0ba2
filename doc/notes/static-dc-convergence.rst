Static sweep converges slowly and not at every mismatch sample
==============================================================

The DC sweep of 256 codes steps the logic inputs of the core, and each code
flips a kit buffer, the driver's latch and its output stage. With the kit's
PSP models, which ngspice loads through OSDI without Newton limiting, one
such code took 40 to 100 Newton iterations, and ngspice fell back to gmin
stepping (about 300 iterations) whenever a point needed more than itl2.
Sparse 1.3 then spent 39 ms a factorization once the tail-to-bias coupling
capacitors were added to the array, against 1.2 ms with KLU.

The static deck now uses KLU, allows 100 iterations a point, ramps every
input between one code and the next and stops halfway, which halved the
iterations and gave the same INL to 1e-7 LSB at typ. Its reference source
runs out of compliance at VDD. A sweep takes about 6 CPU minutes.

This is not closed. In the sign-off run 11 of the 36 sweeps stopped with
"trouble with node iref", 9 of them at the slow corner, and some logs show a
singular matrix at the internal NOI node of a switch. Finer ramps (steps of
0.1 and 0.125 code), gshunt of 1e-10 and 1e-9 S, and gmin of 1e-10 S did
not rescue slow mismatch sample 5, which stopped at code 2, 15.5, 31.5 or
47.5 depending on the setting, always with the trouble at iref. The 25 sweeps that finish give at most 0.38 LSB INL and 0.21 LSB
DNL in the low range.
