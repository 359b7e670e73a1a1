Design notes
============

Each note gives a failure met while the macro was brought up, its cause and
its fix. Figures come from schematic simulations at the corner named.

Sequencer latches lost their reset
----------------------------------

Input latches written as inferred latches were mapped by Yosys to
``lpflow_inputisolatch_1`` cells, with the asynchronous reset folded into the
enable and data logic. The latches are now placed as kit ``dlrtn_1`` cells in
the RTL, so the reset reaches each latch directly.

Wordline enable came out inverted
---------------------------------

The wordline-enable gate of the sense timer produced wl_en where its output
had been taken as the complement, so every wordline was on while the clocks
were low. wl_en is now taken straight from that gate, and an inverter makes
the complement for the precharge logic.

Write pulse timer drew too much charge
--------------------------------------

Three 4/4 gate loads gave the write pulse its length but cost about 0.73 pC
a write, about 18 uA at one write every other cycle. The stages now use
0.42/1.5 access devices and 1/1 loads, which give a 1.5 ns pulse at tt and
still flip a cell about ten times faster than that.

Later sense enable raised supply current
----------------------------------------

Moving sae from 0.94 ns to 1.26 ns after rclk grew the bitline swing to
870 mV at tt, and the half-selected columns discharged for longer. The timer
was returned to three read-stack stages (0.94 ns at tt, 1.38 ns at ss), which
still leave about 440 mV of differential at ss.

Error counts read as redirections
---------------------------------

The first march and disturb decks compared q with ``>`` inside ``.control``.
ngspice takes ``>`` on a command line as output redirection, so every
comparison was dropped and the run failed. The decks now use ``gt``.
