Closed-loop bring-up
====================

The loop was first closed with XSPICE stand-ins for every block but the ring, and
the blocks were then swapped for their transistors one at a time. The ring stays on
transistors in every run, because injection locking is an analog effect of its
stage-0 nodes that no digital stand-in reproduces. The stand-ins are in
``bench/behavioural/`` and the all-stand-in deck is ``make lock-behavioural``.

Every run below is the lock run at tt (schematic) with band 17, fine 41 and a
fraction of 0.396 or 0.347, as the ring search of the run with stand-ins found them,
from ``python3 -m pavett.bench lock --corner tt --behavioural ...``. The phase error is
the signed mean over the last 8 cycles, positive when the divided edge is late.

.. list-table::
   :header-rows: 1

   * - Transistor blocks besides the ring
     - Held cycles
     - Start error (ps)
     - Phase error (ps)
     - Spur (dBc)
     - epsilon (ps)
     - CPU (min)
   * - none
     - 21
     - 48.9
     - -3.8
     - -48.8
     - -3.5
     - 6.9
   * - refbuf
     - 22
     - 48.8
     - -4.0
     - -54.3
     - -3.5
     - 6.4
   * - refbuf, injgen
     - 22
     - 49.7
     - -5.3
     - -51.9
     - -3.1
     - 7.2
   * - refbuf, injgen, outbuf
     - 22
     - 50.3
     - -5.5
     - -52.5
     - -3.2
     - 7.2
   * - refbuf, injgen, outbuf, retime
     - 21
     - 49.4
     - -16.4
     - -62.1
     - -1.6
     - 7.5
   * - all but the divider
     - 22
     - 49.4
     - -7.2
     - -55.0
     - -0.9
     - 8.8
   * - all
     - 23
     - 50.5
     - -1.0
     - -58.6
     - -0.9
     - 17.5

What each swap changed:

- **refbuf and injgen.** The transistor pulse is 36.4 ps wide against the stand-in's
  35 ps, and its centre moves by about 1 ps. The held run and the settling after
  the step did not change.
- **outbuf.** Its 41 uW is the only change in power. The spur at clk_out moved by
  less than 1 dB.
- **retime.** The stand-in detector delays its reference by a fixed 62 ps, chosen
  for the stand-in flop's 20 ps clock-to-Q. The transistor flop is faster, so the
  stand-in detector read 16 ps early. Injection still held the ring crossing within
  1.6 ps of the pulse centre, which shows that the detector error here is a path
  mismatch and not a ring phase error.
- **bbpd.** The transistor detector with its replica path brought the error back to
  -7.2 ps. Its copy of the tap buffer carries the divider's clock load (4 + 4 fins),
  while the divider stand-in put almost no load on ph0.
- **divider.** With the transistor divider ph0 carries the load that the replica
  copies, and the error fell to -1.0 ps. The divider also more than doubles the CPU
  time, because its 185 devices and dynamic nodes cost about as much as the ring.

In every run the injection pulled the ring crossing to within 4 ps of the pulse
centre and the 40 ps reference step settled in 12 to 16 cycles. The bang-bang path
moves the code by at most 0.375 LSB over the 48 cycles, so the static phase error
of these runs is set by injection and by the path match, not by the integral path.

The runs above are on the ring sized for 0.7 V. On the ring on its regulator (commit 62a36fa)
``make lock-behavioural`` runs through but does not lock: no cycle is held, the injection's
epsilon reads -13.0 ps and the phase error -8.5 ps, and early stays 0 at the end. The
stand-in detector's fixed replica delay of 62 ps was set for the earlier ring and was not
re-measured. The stand-ins carry the transistor blocks' ports, so the deck still serves
to try a block's transistors one at a time.
