# Reset release and the tester's clock

On commit 54cdc83 rst_n cleared every register of trim_sar directly, so its release reached them unsynchronised, and a release close to a clock edge could leave some registers in reset for one clock more than others. rst_n now clears two flip-flops at once, and their output releases the rest of the controller on the second clock edge after rst_n rises. The flow times that release as recovery and removal checks against clk.

The same commit disagreed with itself about clk. The RTL synchronised meas_valid as a signal from another clock domain, while the datasheet named clk the tester's clock. We keep the answer asynchronous. A four-phase handshake needs no shared clock, because each side waits for a level from the other before it moves. With meas_valid synchronised, a tester that runs from its own clock works, and one that does share clk loses only two clocks for each edge, against a measurement of about 200 ns. meas_above and meas_below are bundled data: the tester sets them no later than meas_valid and holds them until meas_request falls, and the controller reads them two clock edges after meas_valid reaches its first flip-flop.

flow/trim_sar.sdc therefore times no input against clk. rst_n is a false path, and start and the three answer inputs are held within one clock period of the registers by set_max_delay, so the answer flags have settled a full period before they are read.
