"""The module fixtures a block's tests share: the block, its spec and a module of its folder.

    block, spec, flow = block_fixtures("otp16")                  # in a test module
    block, spec, wc = block_fixtures("dsm1", module="witness_comp")

pytest finds fixtures by the module's names, so each test module names what it takes.
"""
from __future__ import annotations

import pytest

from avocet import project


def block_fixtures(name: str, module: str = "flow"):
    @pytest.fixture(scope="module")
    def block():
        return project.block(name)

    @pytest.fixture(scope="module")
    def spec(block):
        return block.spec

    @pytest.fixture(scope="module")
    def mod(block):
        return block.module(module)

    return block, spec, mod
