import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / 'build' / 'lvs' / 'shifter_array.cdl'


def make(*arguments):
    return subprocess.run(['make', '-C', str(ROOT), *arguments], capture_output=True, text=True)


def test_drawn_core_matches():
    result = make('lvs-core')
    assert result.returncode == 0, result.stdout + result.stderr
    assert 'the kit deck reports a match' in result.stdout
    assert 'Netlists match' in (ROOT / 'build' / 'lvs' / 'run' / 'shifter_array.log').read_text()


def test_missing_unit_cap_fails(tmp_path):
    assert make('build/lvs/shifter_array.cdl').returncode == 0
    broken = tmp_path / 'shifter_array.cdl'
    lines = SOURCE.read_text().splitlines(keepends=True)
    broken.write_text(''.join(line for line in lines if not line.startswith('CXC4_15 ')))
    assert len(broken.read_text().splitlines()) == len(lines) - 1
    saved = tmp_path / 'saved.cdl'
    shutil.copy(SOURCE, saved)
    try:
        shutil.copy(broken, SOURCE)
        result = make('-o', 'build/lvs/shifter_array.cdl', 'lvs-core')
    finally:
        shutil.copy(saved, SOURCE)
    assert result.returncode != 0
    assert 'no match' in result.stdout


def test_missing_report_fails():
    result = make('lvs-core', 'LVS_DECK=-c pass')
    assert result.returncode != 0
    assert not (ROOT / 'build' / 'lvs' / 'run' / 'shifter_array.log').exists()
