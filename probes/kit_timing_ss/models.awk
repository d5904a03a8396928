# Model files of a library section that define or parameterise the given devices

function fail(message) {
    print "models.awk: " message > "/dev/stderr"
    exit 1
}

# Join a path that an include names to the folder of the file that names it, and drop . and ..
function resolve(from, path,    folder, count, part, kept, i, result) {
    gsub(/"/, "", path)
    if (path !~ /^\//) {
        folder = from
        sub(/[^\/]*$/, "", folder)
        path = folder path
    }
    count = split(path, part, "/")
    kept = 0
    for (i = 1; i <= count; ++i) {
        if (part[i] == "" || part[i] == ".") continue
        if (part[i] == ".." && kept && stack[kept] != "..") { --kept; continue }
        stack[++kept] = part[i]
    }
    result = path ~ /^\// ? "/" : ""
    for (i = 1; i <= kept; ++i) result = result (i > 1 ? "/" : "") stack[i]
    return result
}

# Note each device that a line defines or whose parameter it assigns
function scan(path, line, in_param,    d, rest, name) {
    for (d = 1; d <= device_count; ++d) {
        if (tolower(line) ~ ("^\\.subckt[ \t]+sky130_fd_pr__" device[d] "([ \t]|$)")) {
            if ((device[d], "model") in found && found[device[d], "model"] != path)
                fail(device[d] " is defined in " found[device[d], "model"] " and in " path)
            found[device[d], "model"] = path
            via[device[d]] = includer[path]
        }
        if (!in_param) continue
        rest = line
        while (match(rest, /[A-Za-z0-9_]+[ \t]*=/)) {
            name = substr(rest, RSTART, RLENGTH)
            sub(/[ \t]*=$/, "", name)
            rest = substr(rest, RSTART + RLENGTH)
            if (name ~ ("sky130_fd_pr__" device[d] "(__[A-Za-z0-9_]*)?$")) parameters[device[d], path] = 1
        }
    }
}

# Read one file, or one section of it, and follow its includes and library calls
function walk(path, section, from,    line, status, words, inside, in_param, directive, count, sections_seen) {
    if ((path, section) in walked) return
    walked[path, section] = 1
    if (!(path in includer)) { includer[path] = from; order[++files] = path }
    inside = section == ""
    while ((status = (getline line < path)) > 0) {
        count = split(line, words, /[ \t]+/)
        directive = tolower(words[1])
        if (section != "" && directive == ".lib" && count >= 2 && words[2] == section && (count == 2 || words[3] == "")) {
            inside = 1; sections_seen = 1; continue
        }
        if (section != "" && directive == ".endl") { inside = 0; continue }
        if (!inside) continue
        if (directive ~ /^\./) in_param = directive == ".param"
        else if (directive != "+") in_param = 0
        if (directive == ".include" || directive == ".inc") walk(resolve(path, words[2]), "", path)
        else if (directive == ".lib" && count >= 3 && words[3] != "") walk(resolve(path, words[2]), words[3], path)
        else scan(path, line, in_param)
    }
    if (status < 0) fail(path " cannot be read" (from == "" ? "" : ", included by " from))
    close(path)
    if (section != "" && !sections_seen) fail(path " has no section " section)
}

BEGIN {
    if (library == "" || section == "" || devices == "") fail("library, section and devices must be given")
    device_count = split(devices, device, " ")
    walk(library, section, "")

    # Print each device's model file and the file that includes it, then the files that set its parameters
    for (d = 1; d <= device_count; ++d)
        if (!((device[d], "model") in found)) fail("no file of " library " section " section " defines " device[d])
    for (d = 1; d <= device_count; ++d) {
        printf "%s\tmodel\t%s\t%s\n", device[d], found[device[d], "model"], via[device[d]]
        for (i = 1; i <= files; ++i)
            if ((device[d], order[i]) in parameters && order[i] != found[device[d], "model"])
                printf "%s\tparameters\t%s\t%s\n", device[d], order[i], includer[order[i]]
    }
}
