# Liberty parser

from __future__ import annotations

import os
import threading
from pathlib import Path
from typing import Optional, Union

import lark
from lark import Lark, Token, Transformer
from lark.exceptions import UnexpectedCharacters, UnexpectedEOF, UnexpectedInput, UnexpectedToken

from .model import Attribute, Group, LibertyError, QStr

_GRAMMAR = Path(__file__).with_name("grammar.lark")

_TERMINAL_WORDS = {
    "NAME": "name",
    "BARE": "value",
    "STRING": "quoted string",
    "OP": "operator",
    "SIGN": "sign",
    "LPAR": "'('",
    "RPAR": "')'",
    "LBRACE": "'{'",
    "RBRACE": "'}'",
    "COLON": "':'",
    "SEMI": "';'",
    "COMMA": "','",
    "$END": "end of file",
}
_PUNCTUATION = {"LPAR", "RPAR", "LBRACE", "RBRACE", "COLON", "SEMI", "COMMA"}


class _Span:
    """Source extent of an unquoted expression made of several tokens."""

    __slots__ = ("start", "end")

    def __init__(self, start: int, end: int):
        self.start = start
        self.end = end


def _start(node) -> int:
    return node.start_pos if isinstance(node, Token) else node.start


def _end(node) -> int:
    return node.end_pos if isinstance(node, Token) else node.end


class _Builder(Transformer):
    """Callbacks that the LALR parser runs as it reduces, so no tree is built."""

    def __init__(self):
        super().__init__()
        self.text = ""
        self.filename = "<text>"

    # Positions and values

    def _line_column(self, position: int):
        line = self.text.count("\n", 0, position) + 1
        column = position - (self.text.rfind("\n", 0, position) + 1) + 1
        return line, column

    def _to_value(self, node):
        if isinstance(node, Token):
            if node.type == "STRING":
                return QStr(node.value[1:-1])
            return node.value

        # Take an expression as its source text
        return self.text[node.start:node.end]

    def _check_end(self, position: int) -> None:
        """Refuse a statement without ';' unless a line end or '}' follows."""
        text = self.text
        length = len(text)
        index = position
        while index < length:
            character = text[index]

            # Skip blanks
            if character in " \t\f\r":
                index += 1

            # Accept a line end, '}' or a line comment
            elif character == "\n" or character == "}":
                return
            elif text.startswith("//", index):
                return

            # Accept a block comment holding a line end, skip any other
            elif text.startswith("/*", index):
                close = text.find("*/", index + 2)
                if close < 0:
                    break
                if "\n" in text[index:close]:
                    return
                index = close + 2

            # Follow a backslash continuation onto the next line
            elif character == "\\":
                after = index + 1
                while after < length and text[after] in " \t":
                    after += 1
                if text.startswith("\n", after) or text.startswith("\r\n", after):
                    index = after + (2 if text[after] == "\r" else 1)
                else:
                    break

            else:
                break
        else:
            # Leave the end of text to the parser, which reports the missing '}'
            return

        line, column = self._line_column(index)
        raise LibertyError("missing ';' after attribute (or stray token)", self.filename, line, column)

    # Expressions

    def operation(self, children):
        return _Span(_start(children[0]), _end(children[2]))

    def prefix(self, children):
        return _Span(children[0].start_pos, _end(children[1]))

    def parenthesis(self, children):
        return _Span(children[0].start_pos, children[2].end_pos)

    # Statements

    def arguments(self, children):
        # Drop the commas between values
        return children[0::2]

    def simple_attribute(self, children):
        name, _colon, value, semicolon = children
        if semicolon is None:
            self._check_end(_end(value))
        end = semicolon.end_pos if semicolon is not None else _end(value)
        return Attribute(name.value, [self._to_value(value)], False, name.line, (name.start_pos, end))

    def complex_attribute(self, children):
        name, _left, arguments, right, semicolon = children
        if semicolon is None:
            self._check_end(right.end_pos)
        end = semicolon.end_pos if semicolon is not None else right.end_pos
        values = [self._to_value(argument) for argument in arguments] if arguments is not None else []
        return Attribute(name.value, values, True, name.line, (name.start_pos, end))

    def group(self, children):
        name, _left, arguments, _right, _open = children[:5]
        close = children[-1]
        values = [self._to_value(argument) for argument in arguments] if arguments is not None else []
        return Group(name.value, values, children[5:-1], name.line, (name.start_pos, close.end_pos))

    def start(self, children):
        return children[0]


# Build one parser on first use and share it under a lock, because its
# builder holds the text being parsed.
_builder = _Builder()
_lock = threading.Lock()
_parser: Optional[Lark] = None


def _get_parser() -> Lark:
    global _parser
    if _parser is None:
        _parser = Lark(
            _GRAMMAR.read_text(),
            parser="lalr",
            lexer="contextual",
            transformer=_builder,
            maybe_placeholders=True,
            propagate_positions=False,
            cache=False,
        )
    return _parser


# Error messages

def _describe(expected) -> str:
    words = sorted({_TERMINAL_WORDS.get(terminal, terminal) for terminal in expected})
    if not words:
        return ""
    if len(words) == 1:
        return ", expected " + words[0]
    return ", expected one of " + ", ".join(words)


def _end_line_column(text: str):
    line = text.count("\n") + 1
    column = len(text) - (text.rfind("\n") + 1) + 1
    return line, column


def _token_text(token: Token) -> str:
    text = str(token)
    return text if len(text) <= 40 else text[:37] + "..."


def _convert(error: UnexpectedInput, text: str, filename: str) -> LibertyError:
    """LibertyError with file, line and column for a lark error."""

    # Name the character the lexer stopped at
    if isinstance(error, UnexpectedCharacters):
        character = text[error.pos_in_stream] if error.pos_in_stream < len(text) else ""
        if character == '"':
            message = "unterminated string (a quoted string must end on its line or continue with '\\')"
        elif text.startswith("/*", error.pos_in_stream):
            message = "unterminated comment"
        else:
            message = f"unexpected character {character!r}" + _describe(error.allowed or ())
        return LibertyError(message, filename, error.line, error.column)

    # Name the token the parser stopped at
    if isinstance(error, UnexpectedToken):
        token = error.token
        if token.type == "$END":
            line, column = _end_line_column(text)
            return LibertyError("unexpected end of file" + _describe(error.expected), filename, line, column)

        # An unclosed /* lexes as the operator '/', so report it as a comment
        if token.type in ("OP", "SIGN") and text.startswith("/*", token.start_pos):
            return LibertyError("unterminated comment", filename, token.line, token.column)

        if token.type in _PUNCTUATION:
            what = _TERMINAL_WORDS[token.type]
        else:
            what = f"{_TERMINAL_WORDS.get(token.type, token.type)} '{_token_text(token)}'"
        return LibertyError(f"unexpected {what}" + _describe(error.expected),
                            filename, token.line, token.column)

    if isinstance(error, UnexpectedEOF):
        line, column = _end_line_column(text)
        return LibertyError("unexpected end of file" + _describe(error.expected), filename, line, column)

    return LibertyError(str(error), filename, getattr(error, "line", None), getattr(error, "column", None))


# Entry points

def parse_text(text: str, filename: str = "<text>") -> Group:
    """Parse Liberty text and return its top-level group."""
    with _lock:
        parser = _get_parser()
        _builder.text = text
        _builder.filename = filename
        try:
            return parser.parse(text)
        except UnexpectedInput as error:
            raise _convert(error, text, filename) from None

        # Unwrap our own error should lark wrap a callback error
        except lark.exceptions.VisitError as error:  # pragma: no cover
            if isinstance(error.orig_exc, LibertyError):
                raise error.orig_exc from None
            raise

        # Release the text
        finally:
            _builder.text = ""


def read_text(path: Union[str, os.PathLike]) -> str:
    """Text of a Liberty file, or LibertyError when it cannot be read."""

    # Keep line ends and undecodable bytes as they are, so that positions and
    # spliced text match the file.
    try:
        with open(path, "r", encoding="utf-8", errors="surrogateescape", newline="") as handle:
            return handle.read()
    except OSError as error:
        raise LibertyError(f"cannot read: {error.strerror or error}", str(path)) from None


def parse(path: Union[str, os.PathLike]) -> Group:
    """Parse the Liberty file at path and return its top-level group."""
    return parse_text(read_text(path), str(path))
