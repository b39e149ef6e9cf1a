# ----------------------------------------------------------------------------
# test_documents.py  Every datasheet renders with docutils
# ----------------------------------------------------------------------------
import io
from pathlib import Path

import docutils.core
import docutils.utils
from docutils.writers import html5_polyglot
import pytest

DOC = Path(__file__).resolve().parents[1] / "doc"


def render(text, source):
    """HTML of a document; raises at the first warning, and the warning stream holds every message."""
    messages = io.StringIO()
    docutils.core.publish_string(text, source_path=str(source), writer=html5_polyglot.Writer(),
                                 settings_overrides={"halt_level": docutils.utils.Reporter.WARNING_LEVEL,
                                                     "report_level": docutils.utils.Reporter.INFO_LEVEL,
                                                     "warning_stream": messages})
    return messages.getvalue()


def test_every_document_is_listed():
    assert {path.name for path in DOC.glob("*.rst")} >= {"method.rst", "design_review.rst"}


@pytest.mark.parametrize("path", sorted(DOC.glob("*.rst")), ids=lambda path: path.name)
def test_document_renders_without_a_warning(path):
    assert render(path.read_text(), path) == ""


@pytest.mark.parametrize("text", ["A magnitude |Vgs| with no definition.\n",
                                  ".. nokit-directive:: text\n",
                                  "* a list\nfollowed at once by text\n"],
                         ids=["substitution", "unknown directive", "list without a blank line"])
def test_a_faulty_document_fails(text, tmp_path):
    with pytest.raises(docutils.utils.SystemMessage):
        render(text, tmp_path / "faulty.rst")
