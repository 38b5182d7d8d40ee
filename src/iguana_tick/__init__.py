import os
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def read_toml(path, error, what):
    """The tables of a TOML file, or error with what names the file."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise error(f"{what} {path} not found") from None
    try:
        return tomllib.loads(text)
    except tomllib.TOMLDecodeError as problem:
        raise error(f"{what} {path} is not valid TOML: {problem}") from None


def kit_folder(error, *parts):
    """A folder of the kit under $PDK_ROOT/ihp-sg13g2, or error when it is missing."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise error("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    folder = Path(root, "ihp-sg13g2", *parts)
    if not folder.is_dir():
        raise error(f"no folder {folder} in the kit")
    return folder
