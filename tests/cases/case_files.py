"""Shared pieces of the case generators: loading another generator, and damaging a good case's files"""

import importlib.util
import shutil

import numpy as np


def load(name, path):
    """Another folder's make_cases.py as a module"""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def fresh(out, case):
    """An empty place for one case's folder, saying which case is written"""
    print(f"writing {case}", flush=True)
    folder = out / case
    if folder.exists():
        shutil.rmtree(folder)
    return folder


def rewrite(path, change):
    # pass the file's lines through change and write them back
    path.write_text("\n".join(change(path.read_text().splitlines())) + "\n")


def edit_field(name, number, column, change, width):
    """Change one field of line `number`, writing the line back in fields of `width`"""
    def damage(folder):
        def edit(lines):
            fields = lines[number - 1].split()
            fields[column] = change(fields[column])
            lines[number - 1] = "".join(f"{field:>{width}} " for field in fields)
            return lines
        rewrite(folder / name, edit)
    return damage


def replace_line(name, number, line):
    def damage(folder):
        rewrite(folder / name, lambda lines: lines[:number - 1] + [line] + lines[number:])
    return damage


def drop_line(name, number):
    def damage(folder):
        rewrite(folder / name, lambda lines: lines[:number - 1] + lines[number:])
    return damage


def cut_lines(name, keep):
    """Keep the first `keep` characters of every line"""
    def damage(folder):
        rewrite(folder / name, lambda lines: [line[:keep] for line in lines])
    return damage


def set_text(name, content):
    def damage(folder):
        (folder / name).write_text(content)
    return damage


def remove(name):
    def damage(folder):
        (folder / name).unlink()
    return damage


def wrdata_table(header, columns):
    """Columns under their names as ngspice's wrdata writes them, one leading space a field"""
    rows = np.column_stack(columns)
    lines = ["".join(f" {value: .10e}" for value in row) + " " for row in rows]
    return "\n".join(["".join(f" {name:<17}" for name in header)] + lines) + "\n"
