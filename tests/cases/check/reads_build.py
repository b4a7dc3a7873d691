import os
from pathlib import Path


def test_reads_the_views():
    assert (Path(os.environ["GUVORA_BUILT"]) / "views" / "guvora.lef").read_text() == "VERSION 5.8 ;\n"
