import tomllib


def test_box_configuration_holds_the_locked_limits(in_root):
    locked = tomllib.loads((in_root / "signoff" / "metherm.limits.toml").read_text())
    box = tomllib.loads((in_root / "signoff" / "metherm-box.toml").read_text())
    for key in ("kind", "kit", "limits"):
        assert box[key] == locked[key], key
    assert [corner["name"] for corner in box["corner"]] == ["tt_0p55v_m40c"]

