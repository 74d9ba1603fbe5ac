Design review: cases that held for the plan
===========================================

Cases of the second review of the plan (issue 6) that held when read against the architecture
(kauri-wells: architecture, sections "Analog blocks" and "The link, assembled from the cells").
The findings of the first review, with their tests, are in the review table, docs/review.md.
Nothing here was simulated: the link is not built yet, and each case stands in signoff/pending.

6.1 req_out can toggle before data_out is valid
------------------------------------------------

The decoder clocks its toggle flip-flop on the change pulse of node A or B and sets data_out from
the set-reset latch on NOT B. On a step from 0 to 2I the input current passes 0.5I before 1.5I, so
A falls and starts the pulse before B falls and sets the latch; a receiver that captures data_out
on the req_out edge reads the old value. The step from 2I to 0 fails the same way, B rising before
A resets the latch. The plan states no order between the two outputs, and a bench that samples
both at the end of each token counts no error.

Rule for the link: req_out toggles only after the delay D0, which exceeds the worst A-to-B skew
plus the latch delay, so that data_out is stable before each req_out edge; the link bench samples
data_out at each req_out edge. Pending rows: brief:link:data_before_req, kw:spec:link_errors.

6.2 The A-to-B skew triples at the allowed reference ratio
-----------------------------------------------------------

Encoder and decoder have separate references, and row table3_ref_low asks for correct levels down
to an encoder-to-decoder unit-current ratio of 0.85. Take a step from 0 to 2I, nodes a and b each
needing a charge Q to switch. At ratio 1 the net currents past the thresholds 0.5I and 1.5I are
1.5I and 0.5I: skew Q/(0.5I) - Q/(1.5I) = 1.33 Q/I. At ratio 0.85 the line carries 1.7I, the net
currents are 1.2I and 0.2I: skew 5 Q/I - 0.83 Q/I = 4.17 Q/I, about three times as long. A D0 sized
on the matched link no longer covers it: A and B give separate pulses and req_out toggles twice for
one token, while every spec row still passes.

Rule for the link: the link bench runs at ratios 0.85, 1 and 1.3 as well, at both corners, with zero
errors required, and D0 is sized from the worst skew found. Pending row: brief:link:ref_ratio_skew.
