# Sense path: failures met in its design

## 1 Output stage slowed by the winning node's dip

The first output stage was a NAND-style latch on Q itself: a pMOS gated by SAF raised Q, and Q's pull-down ran through an nMOS gated by SAF, so the falling node both set Q and cut the opposite path. On the sense path bench at ss it gave 480 ps from SAE to Q rising and 563 ps falling.

The winning node dipped to about 0.6 V before the latch pMOS restored it. The cut device on the winning side was then barely on, so the pull-down of Q in a read of 0 was weak, and the loser's last 0.4 V, pulled down through an nMOS gated by the low winner, took about 130 ps.

The output stage now sets Q only through pMOS gated by SAT and SAF, which stay off while the winner is above SET less one pMOS threshold, and drives Q from QB through an inverter (section 1 of Sense path: latch sense amplifier and output latch in one cell). With the isolation devices at 2 um and the latch pair at 0.3 um length, SAE to Q is 300 and 336 ps at ss.

A tail split into a 0.5 um device on SAE and a 3 um device on a delayed SAE was tried against the dip and dropped. The weak tail left TAIL near 0.6 V, where body effect held the pair below threshold, so the split did not grow and SAE to Q rose by 40 to 50 ps.

## 2 Offset above 8 mV with a 3/0.25 um pair

With the latch pair at 3/0.25 um, 30 fixed-seed samples at tt (benches/offset.sp by hand, the bench's models and seeds) gave a sigma of 8.6 mV, and 3/0.3 um gave 8.1 mV. Ten samples with mismatch only on the nMOS pair gave 6.0 mV, on the pMOS pair 1.0 mV and on the isolation pair 1.4 mV, so the pair's area sets the offset. At 4/0.3 um (1.2 um2) `signoff sim` gives 6.86 mV.

## 3 Latch input well below the bitline split

On the sense path bench the sense nodes see about a third of the bitline split at SAE (47 of 149 mV at ss, 9 to 11 mV with the cells before). ISO_B rises with SAE, so the isolation devices begin to close about 100 ps before SAE's 50% crossing, while the bitline split is still forming, and the split that develops afterwards stays on the bitlines. The 2 um isolation devices and the lighter sense nodes raised the latch's share from 23 to 47 mV at ss. ISO_B cannot rise later without the latch pulling on the bitlines, so a larger share needs more time between the word line and SAE, that is a later trim code.

## 4 Placement of SAE on the bench

The bench first placed SAE by a secant on the split, starting from an assumed 1 mV/ps. At ff the first step put SAE ahead of the word line, the split became zero, and the secant gave up, so the run had no read. SAE is now placed by bisection between 0 and 0.6 ns after the word line input.
