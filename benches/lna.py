import re
import sys

import numpy as np

sys.path.insert(0, ".")
from clupas import bench

BOLTZMANN = 1.380649e-23
SOURCE_OHMS = 100.0

# sub-terms that ngspice lists under each device's own total
PARTS = re.compile(r"(_thermal|_1overf|\.1overf|\.id|\.ig[bds]|\.rb[dps]b|\.rbp[ds]|\.r[dgs])$")


def read_ascii_raw(path):
    lines = path.read_text(errors="replace").splitlines()
    try:
        count = int(next(line for line in lines if line.startswith("No. Points:")).split(":")[1])
        first = lines.index("Variables:") + 1
        values = lines.index("Values:") + 1
    except (StopIteration, ValueError):
        sys.exit(f"post script: {path} is not an ngspice ASCII raw file")
    names = [line.split()[1] for line in lines[first:values - 1]]
    numbers = []
    for line in lines[values:]:
        fields = line.split()
        if fields:
            numbers.append(float(fields[-1]))
    if len(numbers) != count * len(names):
        sys.exit(f"post script: {path} holds {len(numbers)} values, expected {count * len(names)}")
    data = np.array(numbers).reshape(count, len(names))
    return {name: data[:, column] for column, name in enumerate(names)}


vectors = read_ascii_raw(bench.run_dir() / "lna_noise.raw")
total = vectors["onoise_spectrum"] ** 2
terms = {name[len("onoise"):]: value ** 2 for name, value in vectors.items()
         if name.startswith("onoise") and name != "onoise_spectrum" and not PARTS.search(name)}
if abs(sum(terms.values()).sum() / total.sum() - 1) > 0.01:
    sys.exit("post script: the noise terms do not add up to the total")

source = terms["_rsp"] + terms["_rsn"]
# the input coil's loss counts with the LNA, since the chain holds it in front of the LNA
own = sum(value for name, value in terms.items()
          if ".xlna." in name or name == "_r.xcoil.xcoil.rcoil")
frequency = vectors["frequency"]

nf_db = 10 * np.log10((source + own) / source)
bench.emit("lna_nf_max_db", nf_db.max())
bench.emit("lna_nf_3g_db", np.interp(3e9, frequency, nf_db))
