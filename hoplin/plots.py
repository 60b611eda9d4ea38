"""Saving the docs' small PNG plots (docs/datasheet.py, records/report.py): the run's note at the
foot, and a 64-colour palette (Pillow, which matplotlib needs anyway), which keeps line art at
about a third of the bytes. matplotlib is imported only here and only when a plot is saved."""

import io
from pathlib import Path


def save_png(fig, path, note, dpi=100):
    """Write fig to path as a palette PNG with note at its foot; returns the file's size in bytes."""
    import matplotlib.pyplot as plt
    from PIL import Image
    fig.text(0.01, 0.005, note, fontsize=6, color="0.35", ha="left", va="bottom")
    buf = io.BytesIO()
    fig.savefig(buf, dpi=dpi, format="png")
    plt.close(fig)
    buf.seek(0)
    Image.open(buf).convert("RGB").quantize(colors=64).save(path, optimize=True)
    return Path(path).stat().st_size
