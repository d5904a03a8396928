// File helpers
#include "common/files.hpp"

#include <glob.h>
#include <openssl/evp.h>
#include <sys/wait.h>
#include <zlib.h>

#include <cstdio>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "common/error.hpp"

namespace omber {

std::string read_file(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path);
    std::ostringstream buffer;
    buffer << in.rdbuf();
    return buffer.str();
}

namespace {

bool is_gzip(const std::string& path)
{
    std::ifstream in(path, std::ios::binary);
    if (!in) throw Error("cannot read " + path);
    unsigned char magic[2] = {0, 0};
    in.read(reinterpret_cast<char*>(magic), 2);
    return in.gcount() == 2 && magic[0] == 0x1f && magic[1] == 0x8b;
}

std::string read_gz(const std::string& path, const std::string& stop)
{
    gzFile file = gzopen(path.c_str(), "rb");
    if (!file) throw Error("cannot open " + path);
    std::string text;
    char buffer[1 << 16];
    for (;;) {
        const int count = gzread(file, buffer, sizeof buffer);
        if (count < 0) {
            int code = 0;
            const std::string message = gzerror(file, &code);
            gzclose(file);
            throw Error("gzip error in " + path + ": " + message);
        }
        if (count == 0) break;
        const size_t before = text.size();
        text.append(buffer, static_cast<size_t>(count));
        if (!stop.empty()) {
            const size_t from = before >= stop.size() ? before - stop.size() : 0;
            const size_t found = text.find(stop, from);
            if (found != std::string::npos) {
                text.resize(found);
                break;
            }
        }
    }
    gzclose(file);
    return text;
}

}  // namespace

std::string read_text_maybe_gz(const std::string& path)
{
    return is_gzip(path) ? read_gz(path, "") : read_file(path);
}

std::string read_prefix_maybe_gz(const std::string& path, const std::string& stop)
{
    // zlib reads a plain file as it is
    return read_gz(path, stop);
}

void write_file_atomic(const std::string& path, const std::string& text)
{
    const std::filesystem::path target(path);
    if (target.has_parent_path()) std::filesystem::create_directories(target.parent_path());
    const std::string temporary = path + ".tmp";
    {
        std::ofstream out(temporary, std::ios::binary | std::ios::trunc);
        if (!out) throw Error("cannot write " + temporary);
        out << text;
        out.close();
        if (!out) throw Error("write failed: " + temporary);
    }
    std::filesystem::rename(temporary, target);
}

bool file_exists(const std::string& path)
{
    return std::filesystem::exists(path);
}

void make_directories(const std::string& path)
{
    std::filesystem::create_directories(path);
}

std::string sha256_hex(const std::string& data)
{
    unsigned char digest[EVP_MAX_MD_SIZE];
    unsigned int length = 0;
    if (EVP_Digest(data.data(), data.size(), digest, &length, EVP_sha256(), nullptr) != 1)
        throw Error("sha256 failed");
    static const char* hex = "0123456789abcdef";
    std::string out;
    for (unsigned int i = 0; i < length; ++i) {
        out.push_back(hex[digest[i] >> 4]);
        out.push_back(hex[digest[i] & 15]);
    }
    return out;
}

std::string getenv_or(const std::string& name, const std::string& fallback)
{
    const char* value = std::getenv(name.c_str());
    return value && *value ? std::string(value) : fallback;
}

std::string require_env(const std::string& name)
{
    const char* value = std::getenv(name.c_str());
    if (!value || !*value) throw Error("environment variable " + name + " is not set");
    return value;
}

std::string run_capture(const std::string& command)
{
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw Error("cannot run: " + command);
    std::string out;
    char buffer[4096];
    size_t count;
    while ((count = fread(buffer, 1, sizeof buffer, pipe)) > 0) out.append(buffer, count);
    const int status = pclose(pipe);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Error("command failed: " + command);
    return out;
}

std::vector<std::string> glob_files(const std::string& pattern)
{
    glob_t result{};
    std::vector<std::string> paths;
    if (glob(pattern.c_str(), 0, nullptr, &result) == 0)
        for (size_t i = 0; i < result.gl_pathc; ++i) paths.emplace_back(result.gl_pathv[i]);
    globfree(&result);
    return paths;
}

}  // namespace omber
