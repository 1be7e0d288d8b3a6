"""The kit's model library and error lines of ngspice runs made outside signoff."""

import os
import re
from pathlib import Path

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|timestep too small|unable to open|could not find a valid modelname",
                   re.I | re.M)


def kit_lib(process):
    """The .lib line of the combined SKY130 library, which loads several times faster than libs.tech/ngspice."""
    root = os.environ.get("PDK_ROOT", "/opt/pdk")
    path = Path(root, "sky130A/libs.tech/combined/sky130.lib.spice")
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing; set PDK_ROOT to the folder that holds sky130A")
    return f".lib {path} {process}"


def has_error(text):
    return bool(ERROR.search(text))
