Noise source held at the wrong temperature
==========================================

The noise figure is defined for a source at 290 K, while ngspice takes every resistor at the
circuit temperature (358 K at ss_hot). We first held the noise bench's source resistors at
290 K with the instance parameter ``temp=16.85``.

The 6 dB pad bench (``benches/noise_pad.sp``) then read 0.08 to 0.10 dB above the known
answer at every corner. Plain ngspice 45 runs with the pad made noiseless showed the cause:
a resistor's noise is taken at its instance ``temp`` plus 27 K, whatever ``.temp`` says, so
``temp=16.85`` gave a 317 K source and ``temp=-10.15`` gives exactly 290 K.

Fix: the source resistors of ``noise.sp`` and ``noise_pad.sp`` carry ``temp=-10.15``. The pad
bench runs at every corner and holds the error of its noise figure against
``1 + (L - 1) T / T0`` to 0.01 dB (row ``noise_bench_source``). It read 0.0002 dB at tt,
ss_hot, ss_cold and ff_cold (``signoff sim signoff/clupas.toml noise_pad --corner C``).
