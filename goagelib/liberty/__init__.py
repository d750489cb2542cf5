# Liberty toolkit

from .merge import compare_headers, header_items, merge, merge_files, subset, subset_file
from .model import Attribute, Group, LibertyError, QStr, quote, unquote
from .parse import parse, parse_text
from .tree import (add_attr, add_group, cell_names, cells, count, find, find_all, get, get_attr,
                   new_group, remove_attr, remove_group, require, set_attr)
from .write import format_value, write, write_file

__all__ = [
    "Attribute", "Group", "LibertyError", "QStr", "quote", "unquote",
    "parse", "parse_text", "write", "write_file", "format_value",
    "merge", "merge_files", "subset", "subset_file", "compare_headers", "header_items",
    "find", "find_all", "require", "get", "get_attr", "set_attr", "add_attr", "remove_attr",
    "add_group", "new_group", "remove_group", "cells", "cell_names", "count",
]
