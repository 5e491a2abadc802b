# ------------------------------------------------------------------------------
# test_cputime.py: CPU time by bench
# ------------------------------------------------------------------------------
import os

from krihad import cputime


def test_bench_from_signoff_run_folder():
    assert cputime.bench_of("/x/build/signoff/krihad/spec/taps/tt") == "krihad/taps"
    assert cputime.bench_of("/x/build/signoff/krihad/spec/trim/ss_cold/code3") == "krihad/trim"


def test_bench_from_sim_out_folder():
    assert cputime.bench_of("/x/build/sim/spec/taps/tt") == "taps"


def test_no_bench_outside_spec():
    assert cputime.bench_of("/x/build/layout") is None
    assert cputime.bench_of("/x/build/signoff/krihad/spec") is None


def test_own_process_reads_back():
    parent, name, cpu, start = cputime.read_process(os.getpid())
    assert parent == os.getppid() and cpu >= 0.0 and start > 0


def test_table_books_the_rest_to_the_remainder():
    text = cputime.table({"krihad/taps": (4, 1200.0), "krihad/startup": (3, 6.0)}, 30.0, 5.0, 8)
    assert "| krihad/taps | 4 | 5.00 | 20.0 |" in text
    assert "| 9.9 |" in text
    assert "| total | 7 | | 30.0 |" in text


def test_command_status_and_total(tmp_path):
    status, figures, benches = cputime.measure(["sh", "-c", "exit 3"], sample=True)
    assert status == 3 and benches == {} and figures["wall_s"] >= 0.0
