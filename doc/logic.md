# Punvo logic

The logic is not built yet. This note holds the rules it must follow, including the fixes from the design reviews, so that the RTL, its self-checking bench and the model are written against one description. Every rule here has a row in signoff/pending until the logic exists.

The logic runs on ref_clk. A Gray counter and a watchdog run on fb_clk, and the comparator outputs pass two-flop synchronisers.

## Sequencer

| state | what happens | leaves when |
|---|---|---|
| BIAS | bias and ring powered, pump and PFD off | 64 reference cycles |
| PRESET | band loaded from the table for N, V_ctrl driven to V_mid | 100 reference cycles |
| RELEASE | PFD enabled | next cycle |
| TRACK | band machine active after its 128-cycle wait | restart |

- A change of N restarts at PRESET, and a fall of pd restarts at BIAS.
- While pd is high the sequencer is held in BIAS asynchronously and the band machine is idle, because the ladder is off and comp_lo reads 1. pd sets a restart request asynchronously, released on ref_clk, so a pulse shorter than a reference period still restarts.
- Every restart clears cal_fail.
- Override wins over the table band, in PRESET and before the first lock.
- PRESET always loads the band and calibration runs until lock is reached, whatever freeze says. Freeze holds the band only after that first lock of each restart. Without this, a pd pulse or an N change made with freeze set can leave the ring tens of percent off with no band step to correct it.
- Entering TRACK loads the band machine's 128-cycle wait, so the release transient does not step the band.

## Band state machine

- In TRACK, comp_lo steps the band up and comp_hi steps it down, one code at a time, then waits 128 cycles. It acts on levels.
- Override sets the band from the BAND register. Freeze holds it, subject to the sequencer rule above.
- At code 31 with comp_lo still set, or code 0 with comp_hi, it sets cal_fail and never wraps.

## Pump table

icp[2:0] is taken from a table per band, so that Icp·Kv/f stays within ±20% of its design value. The table is fitted from the pump and VCO benches.

## Lock detector

- The Gray-coded feedback count is captured on the falling edge of ref_clk, half a reference period away from the locked feedback edge, so the capture never coincides with a count change.
- Every 64 reference cycles the captured count is compared with the reference count, and the signed difference is accumulated across windows, so slips add up and jitter-induced readings cancel.
- Lock is set after four windows in a row with no new difference and both comparators clear.
- While lock is low, a window with a difference clears the accumulator, so the count of a band search does not carry into the lock that follows it.
- Lock falls at an accumulated difference of 2, on any sequencer restart, on cal_fail and while the PFD is off.
- Lock is cleared asynchronously while pd is high and held clear until the sequencer has restarted and the detector has counted again. This does not set loss_of_lock. Without it, a reference gated together with pd leaves lock at 1 through the whole sleep.

## Watchdog

A 6-bit counter on fb_clk is cleared by a synchronised toggle of ref_clk. At terminal count it clears lock asynchronously and sets loss_of_lock. When the reference returns, the sequencer re-enters RELEASE with the band kept and the wait loaded.

## Registers

| register | fields |
|---|---|
| CTRL | n_sel[1:0], freeze, override_en, lol_clear |
| BAND | override value; reads the live band |
| STATUS | lock, loss_of_lock, cal_fail, comp_hi, comp_lo, sequencer state |

A write of n_sel = 3 is ignored. loss_of_lock is sticky until cleared by lol_clear, and armed only after lock.

## Model test cases the logic bench must hold

- Freeze set, then a pd pulse at ss with the lock band ten codes above the table band: the IP relocks.
- Freeze set, then N changed from 12 to 16: the IP relocks.
- pd raised and ref_clk stopped within a few cycles: lock falls at once and stays low; loss_of_lock stays low.
- Lock detection with the feedback edge jittered across the capture edge: cold start stays within 100 us at ss and lock does not drop.
