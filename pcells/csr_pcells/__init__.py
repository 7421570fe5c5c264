"""cellstickrouter for KLayout: the C ABI of libcsr through ctypes, and (from it) the PCell library."""
from .abi import CsrError, Library, Tech, load_library  # noqa: F401
