from waiquad import logicsim, model


def test_followed_code_matches_the_rule_at_every_triple(tmp_path):
    checked, mismatches = logicsim.follow_test(tmp_path)
    assert checked == model.CODES * (model.FS_TOP + 1) ** 2
    assert mismatches == 0, f"{mismatches} of {checked} followed codes differ, see {tmp_path / 'follow.log'}"
