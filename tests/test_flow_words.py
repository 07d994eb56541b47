import os
import pathlib
import subprocess

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]


def flow_variables(tmp_path, words):
    """The stock flow's design name and top parameters for the sequencer of one macro size."""
    environment = os.environ | {"HUMTRIM_ROOT": str(ROOT), "HUMTRIM_WORDS": words}
    assert os.environ.get("FLOW_HOME"), "FLOW_HOME must point at the OpenROAD flow scripts"
    run = subprocess.run(["make", "-C", os.environ["FLOW_HOME"], "--no-print-directory",
                          f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}", f"WORK_HOME={tmp_path}",
                          "print-DESIGN_NICKNAME", "print-VERILOG_TOP_PARAMS"],
                         env=environment, capture_output=True, text=True)
    return run.returncode, run.stdout + run.stderr


def test_16_words_is_the_sequencer_as_it_was(tmp_path):
    status, output = flow_variables(tmp_path, "16")
    assert status == 0
    assert "DESIGN_NICKNAME: humtrim_seq\n" in output
    assert "VERILOG_TOP_PARAMS: \n" in output


def test_32_words_sets_the_parameter_and_its_own_folder(tmp_path):
    status, output = flow_variables(tmp_path, "32")
    assert status == 0
    assert "DESIGN_NICKNAME: humtrim_seq32\n" in output
    assert "VERILOG_TOP_PARAMS: WORDS 32\n" in output


@pytest.mark.parametrize("words", ["", "24"])
def test_other_sizes_stop_the_flow(tmp_path, words):
    status, output = flow_variables(tmp_path, words)
    assert status != 0
    assert "16 or 32 expected" in output


def test_run_script_refuses_another_size(tmp_path):
    run = subprocess.run(["bash", str(ROOT / "flow" / "run.sh"), "24"], capture_output=True, text=True,
                         env=os.environ | {"SIGNOFF_DIR": str(tmp_path)})
    assert run.returncode == 2
    assert "usage" in run.stderr
    assert not any(tmp_path.iterdir())
