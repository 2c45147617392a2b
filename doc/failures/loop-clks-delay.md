# Sampling edge placed 21 ps early

The first settling run at tt placed its first sampling edge 48.5 ps after the ring's falling crossing, where 29 ps was meant. The probes read the clks delay from the reference node after its kit BUFx4, 20.2 ps, while the loop decks place the reference at the buffer's input, 41.7 ps before clks. The probes now read the delay from the buffer's input, as the loop decks use it.
