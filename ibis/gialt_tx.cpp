#include <cctype>
#include <cmath>
#include <cstddef>
#include <string>
#include <vector>

namespace {

constexpr long UNITS = 64;
constexpr long TAP_LIMIT = 22;
const char* const ROOT = "gialt_tx";

struct Transmitter {
    double weights[3] = {0.0, 0.0, 0.0};
    long samples_per_bit = 0;
    std::vector<double> history;
    bool ready = false;
    std::string message;
    std::string parameters_out;
};

// s-expression tokens: "(", ")" and atoms, quoted strings kept whole
std::vector<std::string> tokens(const std::string& text)
{
    std::vector<std::string> found;
    std::size_t i = 0;
    while (i < text.size()) {
        char c = text[i];
        if (std::isspace(static_cast<unsigned char>(c))) {
            ++i;
        } else if (c == '(' || c == ')') {
            found.emplace_back(1, c);
            ++i;
        } else if (c == '"') {
            std::size_t end = text.find('"', i + 1);
            if (end == std::string::npos)
                end = text.size() - 1;
            found.push_back(text.substr(i, end - i + 1));
            i = end + 1;
        } else {
            std::size_t start = i;
            while (i < text.size() && !std::isspace(static_cast<unsigned char>(text[i]))
                   && text[i] != '(' && text[i] != ')')
                ++i;
            found.push_back(text.substr(start, i - start));
        }
    }
    return found;
}

bool balanced(const std::vector<std::string>& found)
{
    long depth = 0;
    for (const auto& token : found) {
        depth += token == "(" ? 1 : token == ")" ? -1 : 0;
        if (depth < 0)
            return false;
    }
    return depth == 0;
}

// value of a leaf "(name value)" anywhere in the tree; false when absent, error when repeated or not one atom
bool leaf(const std::vector<std::string>& found, const std::string& name, std::string& value, std::string& error)
{
    bool seen = false;
    for (std::size_t i = 0; i + 1 < found.size(); ++i) {
        if (found[i] != "(" || found[i + 1] != name)
            continue;
        if (seen) {
            error = name + " is given twice";
            return false;
        }
        if (i + 3 >= found.size() || found[i + 2] == "(" || found[i + 2] == ")" || found[i + 3] != ")") {
            error = name + " must hold one value";
            return false;
        }
        value = found[i + 2];
        seen = true;
    }
    return seen;
}

bool integer(const std::string& text, long& value)
{
    if (text.empty())
        return false;
    std::size_t start = text[0] == '-' || text[0] == '+' ? 1 : 0;
    if (start == text.size() || text.size() > 12)
        return false;
    for (std::size_t i = start; i < text.size(); ++i)
        if (!std::isdigit(static_cast<unsigned char>(text[i])))
            return false;
    value = std::stol(text);
    return true;
}

bool read_taps(const std::string& parameters, long taps[3], std::string& error)
{
    std::vector<std::string> found = tokens(parameters);
    if (found.empty() || !balanced(found)) {
        error = "parameter string is not a balanced tree";
        return false;
    }

    const char* const names[3] = {"tx_pre", "tx_main", "tx_post"};
    for (int k = 0; k < 3; ++k) {
        std::string text;
        if (!leaf(found, names[k], text, error)) {
            if (error.empty())
                error = std::string(names[k]) + " is missing";
            return false;
        }
        if (!integer(text, taps[k])) {
            error = std::string(names[k]) + " must be an integer, not " + text;
            return false;
        }
    }
    return true;
}

// the rule of the register block, main = 64 - pre - post and pre + post <= 22
bool legal(const long taps[3], std::string& error)
{
    long pre = taps[0], main = taps[1], post = taps[2];
    if (pre < 0 || post < 0) {
        error = "pre " + std::to_string(pre) + " and post " + std::to_string(post) + " must not be negative";
        return false;
    }
    if (pre + post > TAP_LIMIT) {
        error = "pre " + std::to_string(pre) + " + post " + std::to_string(post) + " = "
                + std::to_string(pre + post) + " exceeds " + std::to_string(TAP_LIMIT) + " units";
        return false;
    }
    if (main != UNITS - pre - post) {
        error = "main " + std::to_string(main) + " must be 64 - pre - post = "
                + std::to_string(UNITS - pre - post);
        return false;
    }
    return true;
}

// y[n] = -pre/64 x[n] + main/64 x[n - N] - post/64 x[n - 2N], N samples a bit; earlier[0..2N) holds x[-2N..-1]
void filter(const double weights[3], long spacing, const double* earlier, double* x, long count)
{
    std::vector<double> input(x, x + count);
    auto at = [&](long n) { return n >= 0 ? input[n] : earlier ? earlier[2 * spacing + n] : 0.0; };
    for (long n = 0; n < count; ++n)
        x[n] = weights[0] * at(n) + weights[1] * at(n - spacing) + weights[2] * at(n - 2 * spacing);
}

}  // namespace

extern "C" {

long AMI_Init(double* impulse_matrix, long row_size, long /* aggressors */, double sample_interval, double bit_time,
              char* AMI_parameters_in, char** AMI_parameters_out, void** AMI_memory_handle, char** msg)
{
    auto* tx = new Transmitter();
    tx->parameters_out = std::string("(") + ROOT + ")";
    *AMI_memory_handle = tx;
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char*>(tx->parameters_out.c_str());

    long taps[3];
    std::string error;
    double ratio = sample_interval > 0 ? bit_time / sample_interval : 0.0;
    long spacing = std::lround(ratio);
    if (!AMI_parameters_in) {
        error = "no parameter string";
    } else if (spacing < 1 || std::fabs(ratio - spacing) > 1e-6 * ratio) {
        error = "bit time must be a whole number of sample intervals";
    } else if (!impulse_matrix || row_size < 1) {
        error = "no impulse response";
    } else if (read_taps(AMI_parameters_in, taps, error)) {
        legal(taps, error);
    }

    if (!error.empty()) {
        tx->message = std::string(ROOT) + " refused: " + error;
        if (msg)
            *msg = const_cast<char*>(tx->message.c_str());
        return 0;
    }

    // pre and post connect crosswise to the loads, so their weights subtract
    tx->weights[0] = -static_cast<double>(taps[0]) / UNITS;
    tx->weights[1] = static_cast<double>(taps[1]) / UNITS;
    tx->weights[2] = -static_cast<double>(taps[2]) / UNITS;
    tx->samples_per_bit = spacing;
    tx->history.assign(2 * spacing, 0.0);
    tx->ready = true;

    // the victim's column alone; aggressors come from other transmitters
    filter(tx->weights, spacing, nullptr, impulse_matrix, row_size);

    tx->message = std::string(ROOT) + " taps pre " + std::to_string(taps[0]) + " main " + std::to_string(taps[1])
                  + " post " + std::to_string(taps[2]);
    if (msg)
        *msg = const_cast<char*>(tx->message.c_str());
    return 1;
}

long AMI_GetWave(double* wave, long wave_size, double* /* clock_times */, char** AMI_parameters_out,
                 void* AMI_memory_handle)
{
    auto* tx = static_cast<Transmitter*>(AMI_memory_handle);
    if (!tx || !tx->ready || !wave || wave_size < 0)
        return 0;
    if (AMI_parameters_out)
        *AMI_parameters_out = const_cast<char*>(tx->parameters_out.c_str());

    long spacing = tx->samples_per_bit;
    std::vector<double> input(wave, wave + wave_size);
    filter(tx->weights, spacing, tx->history.data(), wave, wave_size);

    // the last 2N inputs, which may reach back into earlier calls
    std::vector<double> kept(2 * spacing);
    for (long k = 0; k < 2 * spacing; ++k) {
        long n = wave_size - 2 * spacing + k;
        kept[k] = n >= 0 ? input[n] : tx->history[2 * spacing + n];
    }
    tx->history = kept;
    return 1;
}

long AMI_Close(void* AMI_memory_handle)
{
    delete static_cast<Transmitter*>(AMI_memory_handle);
    return 1;
}

}
