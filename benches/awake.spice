* Wake-up for short decks

* Release power-down and clock the sequencer to READY
* Every deck starts from the power-down operating point and wakes as in use, because forcing the
* sequencer and reference with .ic or .nodeset made the awake operating point fail at several
* corners. READY comes by about 1.4 us, the bias has settled by 1.9 us, and the clock then stops.
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vclk clk_src 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n 90)
