#pragma once

#include <cmath>
#include <cstdio>
#include <functional>
#include <string>

#include "strandnum.hpp"

// Each test executable counts its failed checks and returns non-zero when there are any.
namespace check {

inline int checks = 0;
inline int failures = 0;

inline void fail(const std::string& what)
{
    std::printf("FAIL %s\n", what.c_str());
    ++failures;
}

// within a relative tolerance, or an absolute one near zero
inline void near(const std::string& what, double got, double want, double relative,
                 double absolute = 0)
{
    ++checks;
    double error = std::abs(got - want);
    if (!(error <= relative * std::abs(want) || error <= absolute)) {
        char text[256];
        std::snprintf(text, sizeof text, "%s: got %.15g, want %.15g", what.c_str(), got, want);
        fail(text);
    }
}

inline void truth(const std::string& what, bool condition)
{
    ++checks;
    if (!condition)
        fail(what);
}

// the command is refused, naming the net, with the given words in its message
inline void refused(const std::string& what, const std::string& net, const std::string& words,
                    const std::function<void()>& command)
{
    ++checks;
    try {
        command();
    } catch (const strandnum::Error& refusal) {
        std::string message = refusal.what();
        if (message.rfind(net + ": ", 0) != 0 || message.find(words) == std::string::npos)
            fail(what + ": refused as \"" + message + "\"");
        return;
    } catch (const std::exception& other) {
        fail(what + ": failed with \"" + other.what() + "\" instead of a refusal");
        return;
    }
    fail(what + ": not refused");
}

inline int summary(const char* name)
{
    std::printf("%s: %d checks, %d failed\n", name, checks, failures);
    return failures ? 1 : 0;
}

}
