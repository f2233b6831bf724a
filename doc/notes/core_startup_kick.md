# Start-up kick was wider than half a period

The first startup bench kicked the tank with 10 uA for 0.75 ns through 100 kOhm. At ss_hot it
read 21.9 ns, over the 20 ns row (startup bench, ss_hot, 2026-12-19). The envelope after the kick
was only 0.3 mV, because a 0.75 ns pulse spans more than two half-periods at 1.6 GHz and most of
its charge cancels.

The kick is now 100 uA for 0.1 ns through the same 100 kOhm, which leaves 1 mV on the 10 pF of the
tank. The same bench then read 16.7 ns at ss_hot.
