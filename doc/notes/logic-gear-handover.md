# Loop control: tracking gear could not take over from the acquisition gear

With a plain two-gear PI filter (acquisition Kp 4 to 8 LSB, tracking Kp 1/8 or 1/16 LSB) a
discrete model of the loop lost lock again in most cases within 32 cycles of the gear change, and
no pair of gains reached lock within 1.5 us from a 100 to 300 ps phase error. At the change the
acquisition gear leaves a phase error of one proportional step (2 to 4 ps) and an integrator up to
a few tenths of an LSB off, and the tracking gear moves the phase by only 0.06 ps a cycle. The
acquisition gear now runs at Kp 1 LSB, Ki 1/4 LSB, with an 8 LSB proportional boost and the
integrator held while a run exceeds 8, and the gear change loads the integrator with the window's
mean code. The model and the behavioural loop (loop_beh, tt) then lock without relapse.
