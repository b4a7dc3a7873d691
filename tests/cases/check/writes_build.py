import os
from pathlib import Path


def test_writes_into_the_build():
    build = Path(os.environ["GUVORA_BUILT"])
    with open(build / "views" / "guvora.lef", "a") as lef:
        lef.write("END LIBRARY\n")
    (build / "views" / "guvora_typ_3p3V_25C.lib").unlink()
    (build / "paths_test").mkdir()
    (build / "paths_test" / "chain.log").write_text("chain\n")
