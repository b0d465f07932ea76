# Column slice: code 7 dropped at ss behind the header

## 1 What failed

Once the column slice fed its periphery through the header, its CI run at ss (clean clone of commit 443822c) printed a split of 0 at code 7 and no WL to SAE for it. The read at code 7 raised no ACT, WLE or word line: the access was ignored. The first write, 2 ns after the start, also showed no ACT edge at half the supply, although the reads after it were right.

## 2 Cause

The slice ran 4 ns cycles. At ss the read at code 6 before it ended late enough, with the header's drop slowing the periphery, that the access flip-flop was still set at the next clock edge, as in the design review's DR18. The minimum-cycle sweep found 4.0 ns failing and 4.5 ns passing at ss on the whole macro at code 7. The first write came 2 ns after the supplies rose, while VDDP was still coming up behind the header (3 ns at ss, Wake-up: shortest time from SLEEP falling to the first clock edge).

## 3 Fix

The slice now runs at the benches' 5 ns cycle and starts with an idle cycle. At ss (`signoff sim signoff/toksum.toml slice --corner ss`, extracted column) every code was then read, with 131.5 mV at code 0, 172.7 mV at code 1 and 419.7 mV at code 7. The slice takes about a third longer.
