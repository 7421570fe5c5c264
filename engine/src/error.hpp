// The one exception type of the engine; the C ABI turns it into a return code + csr_last_error().
#pragma once
#include <stdexcept>
#include <string>

namespace csr {

struct Error : std::runtime_error {
    int code;
    Error(int c, const std::string& what) : std::runtime_error(what), code(c) {}
};

// Codes shared with the C ABI (csr.h).
enum ErrorCode {
    kErrArgument = 1,  // bad parameter value from the caller
    kErrFile = 2,      // a file could not be read or written
    kErrFormat = 3,    // a data file is malformed
    kErrUnknown = 4,   // unknown rule, layer, probe or cell name
    kErrInternal = 9,
};

}  // namespace csr
