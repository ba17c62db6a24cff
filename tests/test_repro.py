# ==============================================================================
# test_repro.py  Comparison of whole-converter words under two solver settings
# ==============================================================================

from dapra import repro

WORDS = [(-255.0, 3, -127), (-245.0, 2, -126), (-130.0, 2, -67), (-120.0, 1, -124),
         (-67.5, 1, -70), (-57.5, 0, -119), (57.5, 0, 118), (67.5, 1, 69),
         (120.0, 1, 123), (130.0, 2, 66), (245.0, 2, 126), (255.0, 3, 127)]


def post_log(folder, corner, words):
    """A post.log of dapra.bench with its word table."""
    path = folder / corner
    path.mkdir(parents=True, exist_ok=True)
    lines = ["  input_mV  E     M  ideal_E  ideal_M  error_lsb"]
    lines += [f"{x:10.3f} {e:2d} {m:5d} {e:8d} {m:8d} {0:10.3f}" for x, e, m in words]
    lines.append("max_error_lsb 0")
    (path / "post.log").write_text("\n".join(lines) + "\n")


def settings(tmp_path, changed=None):
    """Both settings' folders, every corner equal unless CHANGED names a corner
    of the second setting whose first word differs."""
    folders = {}
    for setting in ("1", "2"):
        path = tmp_path / f"path_{setting}"
        cosim = tmp_path / f"cosim_{setting}"
        post_log(path, "tt", WORDS)
        for corner in repro.CORNERS:
            words = list(WORDS)
            if setting == "2" and corner == changed:
                words[0] = (-255.0, 3, -126)
            post_log(cosim, corner, words)
        folders[setting] = (path, cosim)
    return folders


def run(tmp_path, folders):
    report = tmp_path / "repro.md"
    status = repro.main(["repro", str(folders["1"][0]), str(folders["1"][1]),
                         str(folders["2"][0]), str(folders["2"][1]), str(report)])
    return status, report.read_text()


def test_equal_words_agree(tmp_path):
    status, text = run(tmp_path, settings(tmp_path))
    assert status == 0
    assert text.count("| yes |") == 8
    assert "All agree." in text


def test_one_changed_word_is_a_failure(tmp_path):
    status, text = run(tmp_path, settings(tmp_path, changed="ss_cold"))
    assert status == 1
    assert "| path_cosim at ss_cold, first against second setting | no | -255.000 mV" in text


def test_a_missing_corner_is_a_failure(tmp_path):
    folders = settings(tmp_path)
    (folders["2"][1] / "ff_hot" / "post.log").unlink()
    status, text = run(tmp_path, folders)
    assert status == 1
    assert "ff_hot/post.log is missing" in text


def test_a_short_table_is_a_failure(tmp_path):
    folders = settings(tmp_path)
    post_log(folders["1"][0], "tt", WORDS[:11])
    status, text = run(tmp_path, folders)
    assert status == 1
    assert "holds 11 words, 12 expected" in text
