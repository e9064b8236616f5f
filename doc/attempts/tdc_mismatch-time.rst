TDC mismatch bench time
=======================

The tdc_mismatch bench has a budget of 8 minutes a corner on one core for 8
fixed seeds. Each seed runs the whole chain once for its tap delays and the 48
latches side by side for their flip offsets, and the nominal latches are swept
first to centre the seeds' sweeps. All times below are the bench's own
sim_seconds, with two runs sharing the machine with other work.

1. The bench as it stood for the TSPC samplers: two chain edges each given a
   whole traversal (2.1 ns at tt, 2.9 ns at ss), 16 sweep points of 460 ps over
   ±7 ps, one coarse nominal sweep. 670 to 740 s a corner.
2. The pulsed latches with both chain edges launched half a CKV period apart
   (1.0 ns), 360 ps a sweep point, a coarse and a medium nominal sweep of 8
   points, and 9 points over ±4 ps for each seed, read just after the pulse
   closes. 417 s at tt and 357 s at tt with doubled wire loads.
3. As attempt 2 with 11 points over ±6 ps, because at ss one latch of seed 11
   flipped more than 4 ps from the centre and the sweep missed it. 492 s at
   tt, 446 s at tt with doubled wire loads, 432 s at ss and 502 s at ff.

4. As attempt 3 with offsets on the pulse generator and 420 ps a sweep point,
   so that the pulse generator's delay line resets between points at ss with
   doubled wire loads. 547 s at tt and 524 s at ff.

The budget is met with attempt 2, which misses latches far from the centre at
ss. Attempt 4, which the bench keeps, misses it by up to 67 s (14 %).
