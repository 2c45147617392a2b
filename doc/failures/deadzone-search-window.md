# Dead-zone search missed its edge with doubled wire loads

The wire-load run at wscale 2 on 3b27fab stopped the model bench at ss, because the deadzone deck, which the model runs for its plant, printed dz_up_ps = -1e12. Its search bisects six times over a 40 ps bracket set from the delay line's measured delay less the reset pulse, and every one of the six runs held the up pulse, so no edge lay inside the bracket and the deck gave its mark of a failed search. The bracket now moves once, four spans wide, to the side it missed and searches it in eight steps. A copy of the model's deck with the mended search gave 346.2 ps on the up side at ss with wscale 2, found on the second bracket, and 345.3 ps on the down side, found on the first. At tt under `signoff sim` the deck gave 279.363 and 280.177 ps as before, since its first bracket holds the edge there. These runs were on the schematic and the uncommitted working tree after 5fd92d7.
