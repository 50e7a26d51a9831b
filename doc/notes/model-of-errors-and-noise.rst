Model of errors and noise
=========================

The model (``clupas/model.py``) cascades the chain as differential two-ports at 100 ohm,
in the order of ``spice/clupas.sp``:

- the input coil, 8.82 nH across the input, with the series loss of ``spice/coil.sp``;
- the LNA, from its simulated S-parameters and noise parameters;
- lat180, set by B2;
- the interstage amplifier, as the LNA;
- lat90 and lat45, set by B1 and B0;
- the output coupling MIMs with their bottom plates (``network.coupling_abcd``).

Each lattice is built by the same network code as the synthesis (``clupas/network.py``)
from its sizes in ``clupas/lattice_sizes.json``: its coils with their Q, its MIMs at the
corner's density, the switch bench's on and off tables of the corner at each switch width,
the drawn cores' parasitics fitted to their extraction, and the wrappers' 15 fF coil wire
loads. The layout's strap estimates are added only when asked, because the extracted
chain carries none. The phase and gain errors, S21, return loss and noise figure are taken
by the functions of ``clupas.measure`` that the benches use.

Every block carries its noise as a correlation matrix in chain form. A passive block's
matrix comes from Twiss's theorem at the corner's temperature, the amplifiers' from their
NFmin, Rn and Gamma_opt, and the matrices cascade as C = C1 + A1 C2 A1^H. The source is
held at 290 K and the load is noiseless, as in the noise bench.

Block files
-----------

A corner is a folder of four files, which ``model.load_corner`` reads:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - ``lna.s2p``, ``isamp.s2p``
     - Touchstone version 1, differential, with the noise block (NFmin in dB, the
       magnitude and angle of Gamma_opt, Rn normalised to the file's R)
   * - ``switch.json``
     - the record that ``benches/switch.py`` writes for the corner
   * - ``corner.json``
     - ``corner``, ``density`` (fF/um2) and ``kelvin``

A missing or garbled file stops the model with a message that names it. The model refuses
frequencies beyond the amplifiers' data or the switch tables, which span 2 to 4 GHz today.

Check against the chain at tt
-----------------------------

We ran the amplifiers, the switch and the chain's S-parameters at tt on the extracted
cores:

::

   signoff sim signoff/clupas.toml amp_stability --corner tt --samples 0
   signoff sim signoff/clupas.toml switch --corner tt --samples 0
   signoff sim signoff/clupas.toml sparam --corner tt --samples 0

The amplifier bench simulates the LNA with the input coil across it, so the model ran with
``input_coil`` off. The S-parameter figures need no noise parameters, which were set to
zero. From the repository's root:

.. code-block:: python

   import json
   import numpy as np
   from clupas import measure, model

   amplifiers = {}
   for name in ("lna", "isamp"):
       simulated = measure.read_touchstone(f"build/design/{name}_tt.s2p", ports=2)
       simulated.renormalize(100.0)
       zero = np.zeros(len(simulated.f))
       amplifiers[name] = model.Amplifier(simulated.f, simulated.s, zero, zero, zero)
   corner = model.Corner(amplifiers["lna"].freq, amplifiers["lna"], amplifiers["isamp"],
                         model.read_switch("build/design/switch_tt.json"), 2.0, 300.15,
                         json.load(open("clupas/lattice_sizes.json")), input_coil=False)
   run = "build/signoff/clupas.sim.sparam/spec/sparam/tt"
   chain = np.array([measure.read_touchstone(f"{run}/chain_code{code}.s2p").s
                     for code in range(8)])
   result = model.chain(corner)

.. list-table::
   :header-rows: 1

   * - Figure, 2 to 4 GHz
     - Chain, extracted cores
     - Model
     - Model with straps
   * - RMS phase error, worst
     - 5.51 deg
     - 5.48 deg
     - 7.46 deg
   * - RMS phase error, largest difference at one frequency
     -
     - 0.055 deg
     - 1.95 deg
   * - RMS gain error, worst
     - 0.914 dB
     - 0.919 dB
     - 0.995 dB
   * - S21, least
     - 6.01 dB
     - 6.07 dB
     - 6.07 dB
   * - Input return loss, least
     - 14.20 dB
     - 14.02 dB
     - 14.02 dB

Without straps the model holds the chain's RMS phase error to 0.055 degrees at every
frequency, well inside the specification's 1 degree. The straps' 1.95 degrees are the
layout's estimate of what capacitance-only extraction misses (R16).

This comparison was made before the model bench existed. The bench (``model-bench.rst``)
now makes the amplifiers' noise parameters at each corner, and holds the model against the
chain's RMS phase error and the noise bench's figure at all four CI corners.
