def test_reads_the_views(built):
    assert (built / "build" / "views" / "guvora.lef").read_text() == "VERSION 5.8 ;\n"
