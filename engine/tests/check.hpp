// A minimal test harness: CHECK records failures, main returns their count (CTest reads the code).
#pragma once
#include <iostream>
#include <string>

inline int g_failures = 0;

#define CHECK(cond)                                                                            \
    do {                                                                                       \
        if (!(cond)) {                                                                         \
            ++g_failures;                                                                      \
            std::cerr << __FILE__ << ":" << __LINE__ << ": CHECK failed: " #cond << std::endl; \
        }                                                                                      \
    } while (0)

// Expects `stmt` to throw csr::Error whose message contains `needle`.
#define CHECK_THROWS(stmt, needle)                                                                     \
    do {                                                                                               \
        bool thrown_ = false;                                                                          \
        try { stmt; } catch (const csr::Error& e_) {                                                   \
            thrown_ = true;                                                                            \
            if (std::string(e_.what()).find(needle) == std::string::npos) {                            \
                ++g_failures;                                                                          \
                std::cerr << __FILE__ << ":" << __LINE__ << ": message '" << e_.what()                 \
                          << "' lacks '" << needle << "'" << std::endl;                                \
            }                                                                                          \
        }                                                                                              \
        if (!thrown_) { ++g_failures; std::cerr << __FILE__ << ":" << __LINE__ << ": no throw: " #stmt << std::endl; } \
    } while (0)

inline int report(const char* name) {
    std::cout << name << ": " << (g_failures ? "FAILED" : "ok") << " (" << g_failures << " failures)" << std::endl;
    return g_failures ? 1 : 0;
}
