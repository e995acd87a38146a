import os
import pathlib
import shutil
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
SOURCE = ROOT / 'build' / 'lvs' / 'shifter_array.cdl'
RING_ON_WELL = ROOT / 'tests' / 'faults' / 'crossover_ring_on_well.patch'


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


def test_ring_left_on_the_well_fails(tmp_path):
    # the patched copy of the layout script writes its GDS into the copy's own build folder
    (tmp_path / 'doc').mkdir()
    shutil.copytree(ROOT / 'layout', tmp_path / 'layout')
    shutil.copytree(ROOT / 'tools', tmp_path / 'tools')
    patched = subprocess.run(['patch', '-p1', '-d', str(tmp_path), '-i', str(RING_ON_WELL)], capture_output=True, text=True)
    assert patched.returncode == 0, patched.stdout + patched.stderr
    environment = {**os.environ, 'KLAYOUT_PATH': f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout"}
    built = subprocess.run(['klayout', '-zz', '-r', str(tmp_path / 'layout' / 'shifter_array.py')],
                           capture_output=True, text=True, env=environment)
    gds = tmp_path / 'build' / 'gds' / 'shifter_array.gds'
    assert built.returncode == 0 and gds.exists(), built.stdout + built.stderr
    result = make('-o', str(gds), 'lvs-core', f'GDS={gds}')
    assert result.returncode != 0
    assert 'no match' in result.stdout
