* Wake-up for short decks

* Release power-down and clock the sequencer to READY
* Every deck starts from the power-down operating point and wakes as in use, because forcing the
* sequencer and reference with .ic or .nodeset made the awake operating point fail at several
* corners. The clock starts at 0.6 us and runs 45 cycles: the sequencer counts only once REFOK is
* high (0.4 to 0.7 us), and clock edges cost most of a deck's run time. READY comes by 1.4 us, and
* the bias has settled to 0.2% by 1.75 us.
vpd pd_src 0 pwl(0 {vdd} 5n {vdd} 5.1n 0)
vclk clk_src 0 pulse(0 {vdd} 600n 100p 100p 9.9n 20n 45)
