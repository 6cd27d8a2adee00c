#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# psp_limited.py  PSP 103 with Newton voltage limiting
# ------------------------------------------------------------------------------
"""Copies the kit's PSP 103 sources into a build folder, limits the Newton
steps of Vgs, Vgd and Vsb with ngspice's limitlog, and compiles the copy with
openvaf. The kit's sources are read and never written."""

import argparse
import os
import pathlib
import shutil
import subprocess
import sys

SOURCE = pathlib.Path("ihp-sg13g2/libs.tech/verilog-a/psp103")
MODULE = "PSP103_module.include"
DECLARATION = "real Vgs, Vds, Vsb, Vdb, Vgb, Vjun_s, Vjun_d, VgsPrime, VsbPrime, VdbPrime, VgdPrime;\n"
ORIGINAL = """\
            if (CHNL_TYPE == `NMOS) begin
                Vgs          =  V(GP, SI);
                Vds          =  V(DI, SI);
                Vsb          =  V(SI, BP);
                Vjun_s       = -V(SI, BS);
                Vjun_d       = -V(DI, BD);
            end else begin
                Vgs          = -V(GP, SI);
                Vds          = -V(DI, SI);
                Vsb          = -V(SI, BP);
"""

# openvaf takes $limit only outside conditions, so the three branches are
# limited ahead of the channel-type choice. Vds is rebuilt from the limited
# Vgs and Vgd, which keeps the three voltages consistent.
LIMITED = """\
            VgsLimited   =  $limit(V(GP, SI), "limitlog", 1.0);
            VgdLimited   =  $limit(V(GP, DI), "limitlog", 1.0);
            VsbLimited   =  $limit(V(SI, BP), "limitlog", 1.0);
            if (CHNL_TYPE == `NMOS) begin
                Vgs          =  VgsLimited;
                Vds          =  VgsLimited - VgdLimited;
                Vsb          =  VsbLimited;
                Vjun_s       = -V(SI, BS);
                Vjun_d       = -V(DI, BD);
            end else begin
                Vgs          = -VgsLimited;
                Vds          =  VgdLimited - VgsLimited;
                Vsb          = -VsbLimited;
"""


class BuildError(RuntimeError):
    pass


def limit(text):
    """The module text with the limited voltage assignments; the kit's text must
    hold the original block exactly once."""
    for block in (DECLARATION, ORIGINAL):
        found = text.count(block)
        if found != 1:
            raise BuildError(f"{MODULE}: {block.strip().splitlines()[0]!r} found {found} times, not once")
    text = text.replace(DECLARATION, DECLARATION + "real VgsLimited, VgdLimited, VsbLimited;\n")
    return text.replace(ORIGINAL, LIMITED)


def keeps_opderiv(root_file):
    """The kit's psp103.va defines OPderiv, which the operating-point outputs
    (gm, cgg, css and the like) need."""
    return any(line.strip() == "`define OPderiv" for line in root_file.read_text().splitlines())


def build(kit, folder, output, compiler="openvaf"):
    source = kit / SOURCE
    if not (source / "psp103.va").is_file():
        raise BuildError(f"{source / 'psp103.va'} is missing")
    copy = folder / "psp103"
    if copy.exists():
        shutil.rmtree(copy)
    shutil.copytree(source, copy)
    module = copy / MODULE
    module.write_text(limit(module.read_text()))
    if not keeps_opderiv(copy / "psp103.va"):
        raise BuildError("psp103.va no longer defines OPderiv")

    # Generic code: the build must not depend on the host's instruction set.
    command = [compiler, "-D__NGSPICE__", "--target_cpu", "generic", "-o", str(output.resolve()), "psp103.va"]
    done = subprocess.run(command, cwd=copy, capture_output=True, text=True)
    (folder / "openvaf.log").write_text(done.stdout + done.stderr)
    if done.returncode or not output.is_file():
        raise BuildError(f"openvaf failed ({done.returncode}); see {folder / 'openvaf.log'}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path("build/osdi/psp103.osdi"))
    args = parser.parse_args()
    kit = pathlib.Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
    args.output.parent.mkdir(parents=True, exist_ok=True)
    try:
        build(kit, args.output.parent, args.output)
    except BuildError as error:
        sys.exit(f"psp_limited.py: {error}")


if __name__ == "__main__":
    main()
