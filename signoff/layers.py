"""The layer map for KLayout scripts: template/layers.toml, the same file the Rust tool reads."""
import os
import tomllib

_ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def layers():
    with open(os.path.join(_ROOT, "template", "layers.toml"), "rb") as f:
        return {name: tuple(v) for name, v in tomllib.load(f).items()}
