# Fifth cell out of step after ext rises

While ext is low the fifth cell keeps dividing, and its phase relative to cell 4 is arbitrary when ext rises. In the event-level model of the chain, the first period after a change from ext low to ext high came out 16 input periods short or long about half the time. Holding the fifth cell at its ready state while ext was low fixed most cases but still failed for 46, 47, 62 and 63, because a swallow of cell 4 delayed its closing rising edge until after the register had already released the fifth cell.

The fix changes the 2/3 cell so that a swallow stretches the high phase of its output. The rising edge then always comes at the decision, before the register updates. The fifth cell takes ext as both its enable and its mod input, which holds it at the ready state while ext is low, and the model then gave no wrong period over random sequences of every modulus from 16 to 63.
