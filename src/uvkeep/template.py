"""The template file (uvkeep library specification, section 2) and the kit's paths."""

import functools
import os
from pathlib import Path

import yaml

PACKAGE_DIR = Path(__file__).resolve().parent
TEMPLATE_FILE = PACKAGE_DIR / "template.yaml"
REPO_DIR = PACKAGE_DIR.parent.parent
LIBRARY_DIR = REPO_DIR / "library"        # committed views: LEF, Liberty, Verilog
BUILD_DIR = REPO_DIR / "build"            # everything rebuilt, never committed


@functools.lru_cache(maxsize=None)
def template():
    """The template file as a dict (lengths in nm)."""
    with open(TEMPLATE_FILE) as f:
        return yaml.safe_load(f)


def layer(name):
    """(GDS layer, datatype) of a kit layer named in the template file."""
    return tuple(template()["layers"][name])


def spec_dir():
    """The specification folder (shared/spec beside the checkout, or UVKEEP_SPEC_DIR)."""
    env = os.environ.get("UVKEEP_SPEC_DIR")
    if env:
        return Path(env)
    for base in (REPO_DIR.parent / "shared" / "spec", REPO_DIR / ".." / "shared" / "spec"):
        if (base / "values.yaml").exists():
            return base.resolve()
    raise FileNotFoundError("uvkeep library specification not found: set UVKEEP_SPEC_DIR")


@functools.lru_cache(maxsize=None)
def values():
    """The specification's values table (section 10)."""
    with open(spec_dir() / "values.yaml") as f:
        return yaml.safe_load(f)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    return Path(root)


def pdk_dir():
    """The sky130A kit folder under PDK_ROOT."""
    d = pdk_root() / template()["process"]
    if not d.is_dir():
        raise FileNotFoundError(f"kit folder {d} not found under PDK_ROOT")
    return d


def build_dir(*parts):
    d = BUILD_DIR.joinpath(*parts)
    d.mkdir(parents=True, exist_ok=True)
    return d
