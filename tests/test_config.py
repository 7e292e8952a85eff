"""Corner names read from a sign-off configuration and the files that it includes."""

import pytest

from kimtia import config


def test_the_front_end_runs_the_locked_corners_then_its_kept_crossing():
    assert config.corner_names("signoff/frontend.toml") == [
        "typical", "slow_cold", "slow_hot", "fast_cold", "ss_0c_1v08_bcs"]


def test_included_corners_come_first(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "typical"\n')
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[corner]]\nname = "extra"\n')
    assert config.corner_names(tmp_path / "own.toml") == ["typical", "extra"]


def test_a_name_given_twice_fails(tmp_path):
    (tmp_path / "limits.toml").write_text('[[corner]]\nname = "typical"\n')
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n[[corner]]\nname = "typical"\n')
    with pytest.raises(config.ConfigError):
        config.corner_names(tmp_path / "own.toml")


def test_a_missing_include_fails(tmp_path):
    (tmp_path / "own.toml").write_text(f'include = "{tmp_path / "nothing.toml"}"\n')
    with pytest.raises(config.ConfigError):
        config.corner_names(tmp_path / "own.toml")


def test_a_corner_without_a_name_fails(tmp_path):
    (tmp_path / "own.toml").write_text('[[corner]]\nprocess = "tt"\n')
    with pytest.raises(config.ConfigError):
        config.corner_names(tmp_path / "own.toml")


def test_garbled_toml_fails(tmp_path):
    (tmp_path / "own.toml").write_text('[[corner]\nname = \n')
    with pytest.raises(config.ConfigError):
        config.corner_names(tmp_path / "own.toml")


def test_the_channel_runs_its_own_corners():
    assert config.corner_names("signoff/channel.toml") == [
        "typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
