import pytest

from model import record
from records.runs import RecordError


class Run:
    def __init__(self, folders):
        self._folders = folders

    def folders(self):
        return self._folders


def samples(tmp_path, count, text):
    folders = []
    for index in range(1, count + 1):
        folder = tmp_path / f"tt_sample_{index}"
        folder.mkdir()
        (folder / "command.log").write_text(text(index))
        folders.append(folder)
    return folders


def trim_log(index):
    return (f"code = {index % 7 - 3}\nin_range = {0 if index == 5 else 1}\noffset_trimmed_signed_mv = {0.001 * index:.4f}\n"
            f"offset_trimmed_cold_signed_mv = {-0.002 * index:.4f}\noffset_trimmed_hot_signed_mv = {0.003 * index:.4f}\n")


def test_trimmed_offsets_by_temperature(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "OFFSET_SAMPLES", 6)
    values, out_of_range = record.trimmed_offsets(Run(samples(tmp_path, 6, trim_log)))
    assert values[27] == pytest.approx([1e-6 * index for index in range(1, 7)])
    assert values[0] == pytest.approx([-2e-6 * index for index in range(1, 7)])
    assert values[70][-1] == pytest.approx(18e-6)
    assert out_of_range == 1


def test_trimmed_offsets_missing_figure_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "OFFSET_SAMPLES", 3)
    folders = samples(tmp_path, 3, lambda index: trim_log(index).replace("offset_trimmed_hot_signed_mv", "hot"))
    with pytest.raises(RecordError, match="offset_trimmed_hot_signed_mv"):
        record.trimmed_offsets(Run(folders))


def test_trimmed_offsets_short_run_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "OFFSET_SAMPLES", 4)
    with pytest.raises(RecordError, match="3 trim samples"):
        record.trimmed_offsets(Run(samples(tmp_path, 3, trim_log)))


def test_trimmed_offsets_garbled_log_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(record, "OFFSET_SAMPLES", 2)
    folders = samples(tmp_path, 2, lambda index: trim_log(index).replace("0.00", "0.0.0"))
    with pytest.raises(RecordError):
        record.trimmed_offsets(Run(folders))


def test_beyond_counts_either_sign():
    assert record.beyond([0.6e-3, -0.7e-3, 0.4e-3, -0.1e-3], 0.5e-3) == 2
    assert record.beyond([-0.7e-3, 0.6e-3], 0.5e-3) == 2
    assert record.beyond([0.25e-3, 0.1e-3], 0.2e-3) == 1


def test_beyond_of_nothing_or_garbage_raises():
    with pytest.raises(RecordError):
        record.beyond([], 0.5e-3)
    with pytest.raises(RecordError):
        record.beyond([float("nan")], 0.5e-3)
