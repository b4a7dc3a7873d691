def test_fails():
    assert False, "a planted failure"
